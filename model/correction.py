"""Per-pulse phase correction c(phi) of the injected ring, periodic in phi with period 1."""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from model.checks import positive as _positive, series as _series

KINDS = ("cubic", "linear")
GRID_POINTS = 4096
MIN_KICKS = 8
MAX_GAP = 0.125


def wrap(phi):
    """Phase folded into [0, 1)."""
    phi = np.mod(phi, 1.0)
    # a tiny negative phase rounds up to exactly 1
    return np.where(phi >= 1.0, 0.0, phi)


class Correction:
    """c(phi) in ring cycles (> 0 advances the ring) at the ring phase phi of the pulse centre.

    phi is counted from the last rising crossing of s0, as the kicks scan reads it. A scan
    is joined by a periodic cubic spline (kind "cubic") or by straight lines (kind
    "linear"), across phi = 1 as well; it must be sorted, cover the whole cycle with no
    gap over max_gap, and give every shift inside half a cycle."""

    def __init__(self, phase, shift, kind="cubic", max_gap=MAX_GAP):
        phase = _series(phase, "phase")
        shift = _series(shift, "shift")
        if kind not in KINDS:
            raise ValueError(f"kind must be one of {', '.join(KINDS)}, got {kind!r}")
        max_gap = _positive(max_gap, "max_gap")
        if shift.size != phase.size:
            raise ValueError(f"{shift.size} shifts for {phase.size} phases")
        if phase.size < MIN_KICKS:
            raise ValueError(f"{phase.size} kicks, at least {MIN_KICKS} needed")
        if np.any((phase < 0) | (phase >= 1)):
            raise ValueError("phase must lie in [0, 1)")
        steps = np.diff(phase)
        if np.any(steps == 0):
            raise ValueError("two kicks have the same phase")
        if np.any(steps < 0):
            raise ValueError("phases are not sorted")
        gaps = np.append(steps, phase[0] + 1 - phase[-1])
        if gaps.max() > max_gap:
            where = phase[np.argmax(gaps)]
            raise ValueError(
                f"the scan leaves a gap of {gaps.max():.4g} cycles after phase {where:.4g}, "
                f"more than {max_gap:g}: it must cover the whole cycle"
            )
        if np.any(np.abs(shift) >= 0.5):
            raise ValueError("a shift of half a cycle or more cannot be told from a slip")

        self.kind = kind
        self.phase = phase
        self.shift = shift
        knots = np.append(phase, phase[0] + 1)
        values = np.append(shift, shift[0])
        if kind == "cubic":
            spline = CubicSpline(knots, values, bc_type="periodic")
            derivative = spline.derivative()
            self._value = lambda x: spline(self._onto(x))
            self._slope = lambda x: derivative(self._onto(x))
        else:
            slopes = np.diff(values) / np.diff(knots)
            self._value = lambda x: np.interp(self._onto(x), knots, values)
            self._slope = lambda x: slopes[np.clip(np.searchsorted(knots, self._onto(x), side="right") - 1,
                                                   0, slopes.size - 1)]
        self._origin = phase[0]
        self._setup(np.union1d(knots, phase[0] + np.linspace(0.0, 1.0, GRID_POINTS + 1)))

    @classmethod
    def from_scan(cls, phase, shift, kind="cubic", max_gap=MAX_GAP):
        """A scan in the order it was run, sorted by phase first; equal phases still fail."""
        phase = _series(phase, "phase")
        shift = _series(shift, "shift")
        if shift.size != phase.size:
            raise ValueError(f"{shift.size} shifts for {phase.size} phases")
        order = np.argsort(phase, kind="stable")
        return cls(phase[order], shift[order], kind=kind, max_gap=max_gap)

    @classmethod
    def sine(cls, amplitude_cycles, zero_phase=0.0):
        """c(phi) = -amplitude * sin(2 pi (phi - zero_phase)): stable zero at zero_phase, beta 2 pi amplitude."""
        amplitude = _positive(amplitude_cycles, "amplitude_cycles")
        if amplitude >= 0.5:
            raise ValueError("a shift of half a cycle or more cannot be told from a slip")
        try:
            zero_phase = float(zero_phase)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"zero_phase is not a number: {zero_phase!r}") from exc
        if not np.isfinite(zero_phase):
            raise ValueError(f"zero_phase must be finite, got {zero_phase}")

        curve = cls.__new__(cls)
        curve.kind = "sine"
        curve.phase = curve.shift = None
        curve._value = lambda x: -amplitude * np.sin(2 * np.pi * (x - zero_phase))
        curve._slope = lambda x: -2 * np.pi * amplitude * np.cos(2 * np.pi * (x - zero_phase))
        curve._origin = 0.0
        curve._setup(np.linspace(0.0, 1.0, GRID_POINTS + 1))
        return curve

    def _onto(self, phi):
        """Phase moved into [origin, origin + 1), the spline's period."""
        return self._origin + wrap(np.asarray(phi, dtype=float) - self._origin)

    def _setup(self, grid):
        # one period with both ends, the end a copy of the start, so that every interval
        # (the one across the wrap too) is bracketed exactly once
        self._grid = grid
        self._grid_values = self._value(grid)
        self._grid_values[-1] = self._grid_values[0]
        slopes = self._slope(grid)
        slopes[-1] = slopes[0]

        extremes = [self._grid_values]
        if self.kind != "linear":
            turning = np.flatnonzero(slopes[:-1] * slopes[1:] < 0)
            found = [brentq(self._slope, self._grid[i], self._grid[i + 1]) for i in turning]
            extremes.append(self._value(np.array(found, dtype=float)))
        values = np.concatenate(extremes)
        self.c_max = float(values.max())
        self.c_min = float(values.min())

    def __call__(self, phi):
        """c(phi) in cycles, for any real phi."""
        return self._value(np.asarray(phi, dtype=float))

    def slope(self, phi):
        """dc/dphi; beta = -slope at a fixed point."""
        return self._slope(np.asarray(phi, dtype=float))

    def solutions(self, level):
        """(phi, beta): every phase in [0, 1) where c falls through level, with beta = -dc/dphi there.

        c = level exactly counts as below it, so a level met at a flat stretch gives its far end."""
        level = float(level)
        above = self._grid_values > level
        falling = np.flatnonzero(above[:-1] & ~above[1:])
        phi = []
        for i in falling:
            low, high = self._grid[i], self._grid[i + 1]
            if self._grid_values[i + 1] == level:
                phi.append(high)
            else:
                phi.append(brentq(lambda x: self._value(x) - level, low, high, xtol=1e-14))
        phi = wrap(np.array(phi, dtype=float))
        phi = np.unique(phi)
        return phi, -self.slope(phi)

    def zeros(self):
        """(phi, beta): phases where c falls through zero (stable candidates), sorted, with beta."""
        return self.solutions(0.0)
