"""Frequency, phase, lock, kick and power measures of ngspice transients."""

import numpy as np

EDGES = ("rise", "fall", "both")


def _series(values, name, length=None):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from exc
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {values.shape}")
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if length is not None and values.size != length:
        raise ValueError(f"{name} has {values.size} samples where {length} are expected")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} has non-finite values")
    return values


def _times(values, name, minimum=2):
    values = _series(values, name)
    if values.size < minimum:
        raise ValueError(f"{name} has {values.size} values, at least {minimum} needed")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


def _number(value, name, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number: {value!r}") from exc
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} number, got {value}")
    return value


def _count(value, name, minimum=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _signal(t, v):
    t = _times(t, "t")
    return t, _series(v, "v", t.size)


def _ring_cycles(edges, instants):
    """Ring cycles since the first rising crossing: linear in time between crossings."""
    if instants[0] < edges[0] or instants[-1] > edges[-1]:
        raise ValueError(
            f"rising crossings span {edges[0]:.6g} to {edges[-1]:.6g} s and do not cover "
            f"the reference instants {instants[0]:.6g} to {instants[-1]:.6g} s"
        )
    return np.interp(instants, edges, np.arange(edges.size, dtype=float))


def _covered(edges, t_ref):
    return t_ref[(t_ref >= edges[0]) & (t_ref <= edges[-1])]


def _phase(edges, instants, f_nominal):
    cycles = _ring_cycles(edges, instants)
    return cycles - np.floor(cycles[0]) - f_nominal * (instants - instants[0])


def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level, interpolated linearly between samples; edge is rise, fall or both.

    A sample exactly at level counts as above it."""
    t, v = _signal(t, v)
    level = _number(level, "level", positive=False)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")
    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    found = {"rise": rise, "fall": fall, "both": rise | fall}[edge]
    if not found.any():
        raise ValueError(f"v has no {edge} crossing of {level:g}")
    i = np.flatnonzero(found)
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def periods(t, v, level=0.0):
    """(midpoints, periods) between successive rising crossings of level."""
    edges = crossings(t, v, level, "rise")
    if edges.size < 2:
        raise ValueError(f"v has {edges.size} rising crossing of {level:g}, a period needs two")
    return (edges[:-1] + edges[1:]) / 2, np.diff(edges)


def instantaneous_frequency(t, v, level=0.0):
    """(midpoints, 1 / period) between successive rising crossings of level."""
    times, period = periods(t, v, level)
    return times, 1.0 / period


def _cycle_means(edges, instants, n):
    cycles = np.diff(_ring_cycles(edges, instants))
    if np.any(cycles <= n / 2) or np.any(cycles >= 2 * n):
        raise ValueError(
            f"ring cycles per reference cycle range from {cycles.min():.4g} to {cycles.max():.4g}, "
            f"a factor of two or more from the nominal {n:g}"
        )
    return (instants[:-1] + instants[1:]) / 2, cycles / np.diff(instants)


def cycle_mean_frequency(t, v, t_ref, n):
    """(midpoints, Hz): ring cycles counted between successive reference instants over their spacing.

    The ring's phase is linear between its rising crossings; a count off n by a factor of two raises."""
    edges = crossings(t, v)
    return _cycle_means(edges, _times(t_ref, "t_ref"), _number(n, "n"))


def phase_to_reference(t, v, t_ref, f_nominal):
    """Ring phase in cycles, unwrapped, at each reference instant minus f_nominal * (t_ref - t_ref[0]).

    Counted from the ring's last rising crossing at or before t_ref[0]; positive means the ring leads."""
    edges = crossings(t, v)
    return _phase(edges, _times(t_ref, "t_ref"), _number(f_nominal, "f_nominal"))


def lock_decision(t, v, t_ref, n, f_ref, cycles=40, window=16, tolerance=5e-4, drift_limit=0.02):
    """Lock rule over the last `cycles` reference cycles that the ring's rising crossings cover.

    Windows count reference cycles and compare frequency, the period rule to first order; ppm > 0 is fast."""
    edges = crossings(t, v)
    n, f_ref = _number(n, "n"), _number(f_ref, "f_ref")
    cycles, window = _count(cycles, "cycles"), _count(window, "window")
    tolerance, drift_limit = _number(tolerance, "tolerance"), _number(drift_limit, "drift_limit")
    if window > cycles:
        raise ValueError(f"window of {window} cycles is longer than the {cycles} cycles judged")
    instants = _covered(edges, _times(t_ref, "t_ref"))
    if instants.size < cycles + 1:
        covered = max(instants.size - 1, 0)
        raise ValueError(f"the ring's crossings cover {covered} reference cycles, {cycles} needed")
    instants = instants[-cycles - 1:]
    spacing = np.diff(instants) * f_ref
    if np.any(np.abs(spacing - 1) > 0.1):
        raise ValueError(f"reference spacing is {spacing.min():.4g} to {spacing.max():.4g} f_ref periods")

    count = _ring_cycles(edges, instants)
    target = n * f_ref
    window_error = (count[window:] - count[:-window]) / (instants[window:] - instants[:-window]) / target - 1
    worst = window_error[np.argmax(np.abs(window_error))]
    mean_error = (count[-1] - count[0]) / (instants[-1] - instants[0]) / target - 1
    phase = _phase(edges, instants, target)
    drift = phase[-1] - phase[0]
    return {
        "locked": bool(np.all(np.abs(window_error) <= tolerance) and abs(drift) < drift_limit),
        "freq_err_ppm": float(mean_error * 1e6),
        "worst_window_ppm": float(worst * 1e6),
        "drift_cycles": float(drift),
    }


def _turns(values, hysteresis):
    """Maxima and minima of a series, each left by more than hysteresis on both sides."""
    maxima = minima = 0
    high = low = values[0]
    trend = 0
    for value in values[1:]:
        high, low = max(high, value), min(low, value)
        if trend >= 0 and value < high - hysteresis:
            maxima += trend > 0
            trend, low = -1, value
        elif trend <= 0 and value > low + hysteresis:
            minima += trend < 0
            trend, high = 1, value
    return maxima, minima


def beat_extremes(t, v, t_ref, n):
    """(f_min, f_max) of an unlocked ring's reference-cycle mean frequency, the first 10% of cycles dropped.

    A beat needs two maxima and two minima (turns of a quarter of the range) and a quarter-cycle slip."""
    edges = crossings(t, v)
    n = _number(n, "n")
    instants = _covered(edges, _times(t_ref, "t_ref"))
    if instants.size < 2:
        raise ValueError("the ring's crossings cover no reference cycle")
    _, frequency = _cycle_means(edges, instants, n)
    drop = frequency.size // 10
    kept = frequency[drop:]
    slip = np.sum(kept * np.diff(instants)[drop:]) - n * kept.size
    maxima, minima = _turns(kept, (kept.max() - kept.min()) / 4)
    if maxima < 2 or minima < 2 or abs(slip) < 0.25:
        raise ValueError(
            f"no beat: {maxima} maxima and {minima} minima in {kept.size} cycle means, "
            f"slip of {slip:.3g} ring cycles"
        )
    return float(kept.min()), float(kept.max())


def bisect(predicate, inside, outside, steps):
    """(last_inside, last_outside) after exactly `steps` halvings between a True and a False value."""
    inside, outside = _number(inside, "inside", False), _number(outside, "outside", False)
    steps = _count(steps, "steps")
    if inside == outside:
        raise ValueError(f"inside and outside are both {inside}")

    def judge(value):
        verdict = predicate(value)
        if not isinstance(verdict, (bool, np.bool_)):
            raise ValueError(f"predicate({value}) gave {verdict!r}, not a bool")
        return bool(verdict)

    ends = judge(inside), judge(outside)
    if ends != (True, False):
        raise ValueError(f"predicate is {ends[0]} at inside {inside} and {ends[1]} at outside {outside}")
    for _ in range(steps):
        middle = (inside + outside) / 2
        if judge(middle):
            inside = middle
        else:
            outside = middle
    return inside, outside


def _line_at(times, index, instant, period):
    """Crossing index at instant on a line fitted to (time, index); slope 1 / period when given."""
    offset = times - instant
    if period is None:
        return np.polyfit(offset, index, 1)[1]
    return np.mean(index - offset / period)


def kick_shifts(t, v, pulse_times, period=None, settle=3, fit=6):
    """(phase_at_pulse, shift) in cycles: phase since the last rising crossing, shift > 0 for an advance.

    Lines fit `fit` crossings ending one before the pulse and `fit` after the first `settle` past it."""
    edges = crossings(t, v)
    pulses = _times(pulse_times, "pulse_times", minimum=1)
    settle, fit = _count(settle, "settle"), _count(fit, "fit", 2)
    if period is not None:
        period = _number(period, "period")
        spacing = np.median(np.diff(edges)) / period if edges.size > 1 else 0.0
        if abs(spacing - 1) > 0.1:
            raise ValueError(f"crossing spacing is {spacing:.4g} periods")
    index = np.arange(edges.size, dtype=float)
    fences = np.concatenate(([-np.inf], pulses, [np.inf]))

    phase, shift = [], []
    for k, pulse in enumerate(pulses):
        last = np.searchsorted(edges, pulse, side="right") - 1
        before = slice(last - fit, last)
        after = slice(last + 1 + settle, last + 1 + settle + fit)
        if before.start < 0 or after.stop > edges.size:
            raise ValueError(f"pulse at {pulse:.6g} s has too few rising crossings around it")
        if edges[before.start] <= fences[k] or edges[after.stop - 1] >= fences[k + 2]:
            raise ValueError(f"pulse at {pulse:.6g} s has another pulse within its fitted crossings")
        early = _line_at(edges[before], index[before], pulse, period)
        late = _line_at(edges[after], index[after], pulse, period)
        phase.append(early % 1.0)
        shift.append(late - early)
    return np.array(phase), np.array(shift)


def stable_zero(phase, shift):
    """Phases where the advance s(phase) falls through zero, sorted, with beta = -ds/dphi; c_max, c_min.

    Kicks are joined by lines, also across 1; s = 0 counts as negative; beta < 2 is the caller's to check."""
    phase = _series(phase, "phase")
    shift = _series(shift, "shift", phase.size)
    if phase.size < 3:
        raise ValueError(f"{phase.size} kicks, at least three needed")
    if np.any((phase < 0) | (phase >= 1)):
        raise ValueError("phase must lie in [0, 1)")
    order = np.argsort(phase)
    phase, shift = phase[order], shift[order]
    if np.any(np.diff(phase) == 0):
        raise ValueError("two kicks have the same phase")

    following = np.append(phase[1:], phase[0] + 1)
    next_shift = np.roll(shift, -1)
    falling = (shift > 0) & (next_shift <= 0)
    if not falling.any():
        raise ValueError(f"shift has no sign change (from {shift.min():.4g} to {shift.max():.4g} cycles)")
    slope = ((next_shift - shift) / (following - phase))[falling]
    zeros = (phase[falling] - shift[falling] / slope) % 1.0
    order = np.argsort(zeros)
    return {
        "zeros": zeros[order],
        "beta": -slope[order],
        "c_max": float(shift.max()),
        "c_min": float(shift.min()),
    }


def mean_power(t, currents_and_voltages, t_start, t_stop):
    """Mean supply power sum(-v_k * i_k) over [t_start, t_stop] by the trapezoid rule, in W.

    i_k is an ngspice source current, positive into its + terminal, so a delivering supply has i_k < 0."""
    t = _times(t, "t")
    if currents_and_voltages is None:
        raise ValueError("currents_and_voltages is missing")
    pairs = list(currents_and_voltages)
    if not pairs:
        raise ValueError("currents_and_voltages is empty")
    t_start, t_stop = _number(t_start, "t_start", False), _number(t_stop, "t_stop", False)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s is not inside the data, {t[0]:.6g} to {t[-1]:.6g} s"
        )

    power = np.zeros_like(t)
    for k, pair in enumerate(pairs):
        try:
            current, voltage = pair
        except (TypeError, ValueError) as exc:
            raise ValueError(f"entry {k} is not a (current, voltage) pair") from exc
        current = _series(current, f"current {k}", t.size)
        if np.ndim(voltage) == 0:
            voltage = _number(voltage, f"voltage {k}", False)
        else:
            voltage = _series(voltage, f"voltage {k}", t.size)
        power -= voltage * current

    inner = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inner], [t_stop]))
    return float(np.trapezoid(np.interp(grid, t, power), grid) / (t_stop - t_start))
