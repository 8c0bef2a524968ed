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


def fold(shift):
    """Shift folded into one cycle, (-0.5, 0.5]."""
    return 0.5 - wrap(0.5 - np.asarray(shift, dtype=float))


class Correction:
    """c(phi) in ring cycles (> 0 advances the ring) at the ring phase phi of the pulse centre.

    phi is counted from the last rising crossing of s0, as the kicks scan reads it. A scan
    must be sorted, cover the whole cycle with no gap over max_gap, and give every shift
    inside one cycle. Shifts are folded into (-0.5, 0.5], since the map only sees the phase
    that a pulse leaves. A pulse that resets the phase then gives a curve that wraps from
    -0.5 to +0.5 once a cycle. We join the kicks on the unfolded curve u, taking each step
    between neighbours as the shorter way round, so the wrap is a jump inside one
    interval and no interpolation or root crosses it. u less its winding (the whole cycles
    it gains over one cycle of phi) is periodic and is joined by a periodic cubic spline
    (kind "cubic") or by straight lines (kind "linear"), across phi = 1 as well."""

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
        if np.any(np.abs(shift) >= 1):
            raise ValueError("a shift of a whole cycle or more cannot be told from a slip")

        self.kind = kind
        self.phase = phase
        self.shift = fold(shift)
        knots = np.append(phase, phase[0] + 1)
        folded = np.append(self.shift, self.shift[0])
        unfolded = folded[0] + np.concatenate(([0.0], np.cumsum(fold(np.diff(folded)))))
        self.winding = int(round(unfolded[-1] - unfolded[0]))
        periodic = unfolded - self.winding * knots
        if kind == "cubic":
            spline = CubicSpline(knots, periodic, bc_type="periodic")
            derivative = spline.derivative()
            self._unfolded = lambda x: spline(self._onto(x)) + self.winding * self._onto(x)
            self._slope = lambda x: derivative(self._onto(x)) + self.winding
        else:
            slopes = np.diff(unfolded) / np.diff(knots)
            self._unfolded = lambda x: np.interp(self._onto(x), knots, unfolded)
            self._slope = lambda x: slopes[np.clip(np.searchsorted(knots, self._onto(x), side="right") - 1,
                                                   0, slopes.size - 1)]
        self._value = lambda x: fold(self._unfolded(x))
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
        curve.winding = 0
        curve._unfolded = lambda x: -amplitude * np.sin(2 * np.pi * (x - zero_phase))
        curve._value = curve._unfolded
        curve._slope = lambda x: -2 * np.pi * amplitude * np.cos(2 * np.pi * (x - zero_phase))
        curve._origin = 0.0
        curve._setup(np.linspace(0.0, 1.0, GRID_POINTS + 1))
        return curve

    def _onto(self, phi):
        """Phase moved into [origin, origin + 1), the spline's period."""
        return self._origin + wrap(np.asarray(phi, dtype=float) - self._origin)

    def _setup(self, grid):
        # one period with both ends, the end the start plus the winding, so that every
        # interval (the one across phi = 1 too) is bracketed exactly once
        self._grid = grid
        self._grid_unfolded = self._unfolded(grid)
        self._grid_unfolded[-1] = self._grid_unfolded[0] + self.winding
        self._grid_values = fold(self._grid_unfolded)
        slopes = self._slope(grid)
        slopes[-1] = slopes[0]
        self._grid_slopes = slopes

        extremes = [self._grid_values]
        if self.kind != "linear":
            turning = np.flatnonzero(slopes[:-1] * slopes[1:] < 0)
            found = [brentq(self._slope, self._grid[i], self._grid[i + 1]) for i in turning]
            extremes.append(self._value(np.array(found, dtype=float)))
        if np.any(np.abs(np.diff(self._grid_values)) > 0.5):
            # the folded curve wraps, so it comes as close to both ends of the fold as it likes
            extremes.append(np.array([0.5, -0.5]))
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

        c = level exactly counts as below it, so a level met at a flat stretch gives its far end.
        The unfolded curve is searched for level plus every whole cycle, so a wrap of the
        folded curve is never taken for a fall through level."""
        level = float(level)
        u = self._grid_unfolded - level
        top = np.ceil(u)
        phi = []
        for i in np.flatnonzero(top[:-1] > top[1:]):
            for m in range(int(top[i + 1]), int(top[i])):
                low, high = self._grid[i], self._grid[i + 1]
                if u[i + 1] == m:
                    phi.append(high)
                else:
                    phi.append(brentq(lambda x: self._unfolded(x) - level - m, low, high, xtol=1e-14))
        phi = wrap(np.array(phi, dtype=float))
        phi = np.unique(phi)
        return phi, -self.slope(phi)

    def zeros(self):
        """(phi, beta): phases where c falls through zero (stable candidates), sorted, with beta."""
        return self.solutions(0.0)

    def branch(self, zero, inner=None):
        """The monotonic falling stretch of c through the stable zero nearest `zero`.

        It runs back from the zero to its advance extreme and on to its retard extreme, each
        where c turns, where beta reaches 2 or where the folded curve wraps, whichever comes
        first. Returns zero, start and end (phases in [0, 1)), span (cycles), c_max = c(start),
        c_min = c(end), and beta_min and beta_max along it. With inner (cycles), the part
        of the branch where c lies within +-inner is given too, as inner_start, inner_end,
        inner_span and its own beta_min and beta_max; it ends at the branch's own end where
        c does not reach that far."""
        phi, beta = self.zeros()
        stable = (beta > 0) & (beta < 2)
        if not stable.any():
            raise ValueError(f"no stable zero (beta at the zeros: {np.round(beta, 3).tolist()})")
        phi = phi[stable]
        zero = float(phi[np.argmin(np.abs(wrap(phi - float(zero) + 0.5) - 0.5))])

        # three periods of the grid, so that a walk of one period from the zero meets no end
        grid, unfolded = self._grid[:-1], self._grid_unfolded[:-1]
        x = np.concatenate((grid - 1, grid, grid + 1, [grid[0] + 2]))
        u = np.concatenate((unfolded - self.winding, unfolded, unfolded + self.winding,
                            [unfolded[0] + 2 * self.winding]))
        drop = -np.diff(u) / np.diff(x)
        at = self._origin + wrap(zero - self._origin)
        j = int(np.searchsorted(x, at, side="right")) - 1
        level = float(np.round(self._line(at)))

        def good(i):
            return 0 < drop[i] < 2

        i = j
        while True:
            if u[i] >= level + 0.5:
                start = brentq(lambda y: self._line(y) - level - 0.5, x[i], x[i + 1], xtol=1e-14)
                break
            if not good(i - 1) or i - 1 <= j - grid.size:
                start = self._turn(x, i)
                break
            i -= 1
        i = j
        while True:
            if u[i + 1] <= level - 0.5:
                end = brentq(lambda y: self._line(y) - level + 0.5, x[i], x[i + 1], xtol=1e-14)
                break
            if not good(i + 1) or i + 1 >= j + grid.size:
                end = self._turn(x, i + 1)
                break
            i += 1
        end = min(end, start + 1)

        def betas(low, high):
            if self.kind == "linear":
                # the grid holds every knot, so its intervals carry the segments' own slopes
                return drop[(x[1:] > low) & (x[:-1] < high)]
            return -self.slope(np.linspace(low, high, 2001))

        # read on the unfolded curve, so that an end at the wrap gives +0.5 or -0.5 as it should
        c_max, c_min = float(self._line(start) - level), float(self._line(end) - level)
        whole = betas(start, end)
        found = {"zero": float(wrap(zero)), "start": float(wrap(start)), "end": float(wrap(end)),
                 "span": float(end - start), "c_max": c_max, "c_min": c_min,
                 "beta_min": float(whole.min()), "beta_max": float(whole.max())}
        if inner is None:
            return found
        inner = _positive(inner, "inner")
        low = start if c_max <= inner else brentq(lambda y: self._line(y) - level - inner, start, at, xtol=1e-14)
        high = end if c_min >= -inner else brentq(lambda y: self._line(y) - level + inner, at, end, xtol=1e-14)
        part = betas(low, high)
        found.update(inner_start=float(wrap(low)), inner_end=float(wrap(high)), inner_span=float(high - low),
                     inner_beta_min=float(part.min()), inner_beta_max=float(part.max()))
        return found

    def _line(self, y):
        """The unfolded curve on the whole real line, gaining the winding every cycle."""
        y = np.asarray(y, dtype=float)
        return self._unfolded(y) + self.winding * np.floor(y - self._origin)

    def _turn(self, x, i):
        """Where a branch ends near grid point i: the point itself on straight lines, or the
        phase beside it where a cubic's beta passes 0 or 2."""
        if self.kind == "linear":
            return float(x[i])
        for target in (0.0, 2.0):
            for low, high in ((x[i - 1], x[i]), (x[i], x[i + 1])):
                if (-self._slope(low) - target) * (-self._slope(high) - target) < 0:
                    return brentq(lambda y: -self._slope(y) - target, low, high, xtol=1e-14)
        return float(x[i])
