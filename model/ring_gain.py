"""Ring frequency, gain K_ring = df/dvctl and band margins from the tuning table."""

import re

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model.checks import positive as _positive

TUNING_VCTL = (0.3, 0.6, 0.9)
FIGURE = re.compile(r"^f_(low|mid|high)_(\d+)_ghz$")


def _table(values, name, dimensions):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from exc
    if values.ndim != dimensions:
        raise ValueError(f"{name} must have {dimensions} dimension(s), got shape {values.shape}")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be non-empty and finite")
    return values


class RingTuning:
    """f(band, vctl) through the table's points by a monotone cubic (PCHIP) in vctl, per band.

    frequency[b][j] is band code codes[b] at vctl[j], in Hz. Every band must rise with vctl
    (K_ring > 0); the table is never extrapolated."""

    def __init__(self, vctl, frequency, codes=None):
        vctl = _table(vctl, "vctl", 1)
        frequency = _table(frequency, "frequency", 2)
        if vctl.size < 2:
            raise ValueError("vctl needs at least two points")
        if np.any(np.diff(vctl) <= 0):
            raise ValueError("vctl is not strictly increasing")
        if frequency.shape[1] != vctl.size:
            raise ValueError(f"frequency has {frequency.shape[1]} columns for {vctl.size} vctl points")
        if np.any(frequency <= 0):
            raise ValueError("frequencies must be positive")
        codes = np.arange(frequency.shape[0]) if codes is None else _table(codes, "codes", 1)
        if codes.size != frequency.shape[0] or np.any(codes != np.round(codes)) or np.any(codes < 0):
            raise ValueError("codes must be one non-negative integer a band row")
        if np.unique(codes).size != codes.size:
            raise ValueError("a band code appears twice")
        falling = [int(code) for code, row in zip(codes, frequency) if np.any(np.diff(row) <= 0)]
        if falling:
            raise ValueError(f"K_ring is not positive over vctl in band(s) {falling}")

        self.vctl = vctl
        self.codes = codes.astype(int)
        self.frequency = frequency
        self._curves = {int(code): PchipInterpolator(vctl, row) for code, row in zip(self.codes, frequency)}
        self._gains = {code: curve.derivative() for code, curve in self._curves.items()}

    @classmethod
    def from_figures(cls, figures, vctl=TUNING_VCTL):
        """Table from the tuning bench's f_low_NN_ghz, f_mid_NN_ghz and f_high_NN_ghz figures."""
        if figures is None:
            raise ValueError("figures are missing")
        rows = {}
        for name, value in figures.items():
            match = FIGURE.match(name)
            if match:
                rows.setdefault(int(match.group(2)), {})[match.group(1)] = float(value) * 1e9
        if not rows:
            raise ValueError("no f_low/f_mid/f_high figures found")
        incomplete = [code for code, row in rows.items() if len(row) != 3]
        if incomplete:
            raise ValueError(f"band(s) {sorted(incomplete)} lack one of f_low, f_mid, f_high")
        codes = sorted(rows)
        table = [[rows[code][point] for point in ("low", "mid", "high")] for code in codes]
        return cls(vctl, table, codes)

    def _band(self, band):
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or int(band) not in self._curves:
            raise ValueError(f"band {band!r} is not in the table")
        return int(band)

    def _vctl(self, vctl):
        vctl = np.asarray(vctl, dtype=float)
        if not np.all(np.isfinite(vctl)):
            raise ValueError("vctl must be finite")
        if np.any(vctl < self.vctl[0]) or np.any(vctl > self.vctl[-1]):
            raise ValueError(f"vctl outside the table's {self.vctl[0]:g} to {self.vctl[-1]:g} V")
        return vctl

    @property
    def span(self):
        """(lowest vctl, highest vctl) of the table."""
        return float(self.vctl[0]), float(self.vctl[-1])

    def frequency_at(self, band, vctl):
        """Free-running frequency in Hz."""
        return self._curves[self._band(band)](self._vctl(vctl))

    def k_ring(self, band, vctl):
        """Ring gain df/dvctl in Hz/V."""
        return self._gains[self._band(band)](self._vctl(vctl))

    def edges(self, band):
        """(f at the lowest vctl, f at the highest vctl) of a band, in Hz."""
        row = self.frequency[list(self.codes).index(self._band(band))]
        return float(row[0]), float(row[-1])

    def vctl_for(self, band, target):
        """vctl at which the band runs at target Hz; a target outside the band is an error."""
        target = _positive(target, "target")
        low, high = self.edges(band)
        if not low <= target <= high:
            raise ValueError(f"{target / 1e9:.4f} GHz lies outside band {band}, {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
        curve = self._curves[int(band)]
        return float(brentq(lambda v: curve(v) - target, self.vctl[0], self.vctl[-1], xtol=1e-12))

    def margin_pct(self, band, target):
        """Margin of target to the band's nearer edge in percent of the target, negative outside."""
        target = _positive(target, "target")
        low, high = self.edges(band)
        return 100 * min(1 - low / target, high / target - 1)

    def best_band(self, target):
        """(band, margin_pct) of the band with the largest margin to target."""
        margins = {int(code): self.margin_pct(int(code), target) for code in self.codes}
        best = max(margins, key=margins.get)
        return best, margins[best]
