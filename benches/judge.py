"""Lock judges of injected and closed-loop ring runs, by the ring's phase at every pulse."""

import numpy as np

from benches import measure

from model.checks import positive as _positive

# A run beats when the phase at the pulse slips one way at every pulse, by at least
# one whole ring cycle over the judged cycles, and its samples leave no gap of half
# the circle. Where c(phi) is deep, the phase crosses that part in a few large steps,
# so a true beat can leave gaps of well over 100 degrees.
BEAT_COVERAGE = 0.5
# orbits of up to this many reference cycles are told apart from a slip
LONGEST_ORBIT = 4


def _pulses(t_pulse, minimum=2):
    if t_pulse is None:
        raise ValueError("t_pulse is missing")
    try:
        t_pulse = np.asarray(t_pulse, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"t_pulse is not numeric: {exc}") from exc
    if t_pulse.ndim != 1 or t_pulse.size < minimum:
        raise ValueError(f"t_pulse needs at least {minimum} instants in one dimension, got shape {t_pulse.shape}")
    if not np.all(np.isfinite(t_pulse)) or np.any(np.diff(t_pulse) <= 0):
        raise ValueError("t_pulse must be finite and strictly increasing")
    return t_pulse


def _whole(value, name, minimum=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _edges_over(t, v, t_pulse):
    edges = measure.crossings(t, v, 0.0, "rise")
    if t_pulse[0] < edges[0] or t_pulse[-1] > edges[-1]:
        raise ValueError(
            f"rising crossings span {edges[0]:.6g} to {edges[-1]:.6g} s and do not cover "
            f"the pulses at {t_pulse[0]:.6g} to {t_pulse[-1]:.6g} s"
        )
    return edges


def pulse_phase(t, v, t_pulse):
    """Ring phase in cycles at each pulse, unwrapped, less the whole cycles before the first pulse."""
    t_pulse = _pulses(t_pulse, minimum=1)
    edges = _edges_over(t, v, t_pulse)
    cycles = np.interp(t_pulse, edges, np.arange(edges.size, dtype=float))
    return cycles - np.floor(cycles[0])


def ring_counts(t, v, t_pulse):
    """Rising crossings of v in each interval (t_pulse[k], t_pulse[k + 1]]."""
    t_pulse = _pulses(t_pulse)
    edges = _edges_over(t, v, t_pulse)
    return np.diff(np.searchsorted(edges, t_pulse, side="right"))


def cycle_counts(edges, t_pulse):
    """Edges in each reference cycle, its bounds the pulses moved by one offset half an edge spacing from the edges.

    Bounds at the pulses themselves miscount a locked ring whose edges fall within a
    reference step of a pulse: the step carries the bound across an edge, which reads as
    N + 1 then N - 1. Here every bound is the pulse moved by the same offset, chosen from
    the mean place of the pulses between the edges, so a ring that gains or loses a
    cycle still shows it in some reference cycle."""
    t_pulse = _pulses(t_pulse)
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"edges are not numeric: {exc}") from exc
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be at least three finite, strictly increasing instants")
    spacing = float(np.median(np.diff(edges)))
    if t_pulse[0] < edges[0] or t_pulse[-1] + spacing > edges[-1]:
        raise ValueError(
            f"edges span {edges[0]:.6g} to {edges[-1]:.6g} s and do not cover the pulses at "
            f"{t_pulse[0]:.6g} to {t_pulse[-1]:.6g} s and one spacing after"
        )
    # where each pulse falls between two edges, as a share of the spacing
    place = np.mod(np.interp(t_pulse, edges, np.arange(edges.size, dtype=float)), 1.0)
    mean = np.angle(np.mean(np.exp(2j * np.pi * place))) / (2 * np.pi)
    offset = np.mod(0.5 - mean, 1.0) * spacing
    bounds = t_pulse + offset
    return np.diff(np.searchsorted(edges, bounds, side="right"))


def coverage(residual):
    """Share of the circle that the wrapped phases visit: one less the widest gap between them."""
    wrapped = np.sort(np.mod(residual, 1.0))
    gaps = np.diff(np.append(wrapped, wrapped[0] + 1.0))
    return float(1.0 - gaps.max())


def orbit(residual, n, tolerance):
    """(p, q) of the shortest orbit that repeats the wrapped phase every q cycles, or None.

    The residual advances by the same whole number of ring cycles j every q cycles, so p = n q + j."""
    for q in range(1, LONGEST_ORBIT + 1):
        if residual.size <= 2 * q:
            break
        step = residual[q:] - residual[:-q]
        whole = np.round(step.mean())
        if np.ptp(step) <= 2 * tolerance and abs(step.mean() - whole) <= tolerance:
            return n * q + int(whole), q
    return None


def injected_run(t, v, t_pulse, n, judged=20, least=36, spread_deg=2.0, drift_deg=0.01):
    """Judge an injected run over its last `judged` reference cycles: lock, period2, fractional, beat or slip.

    v is a stage that the pulse does not drive, t_pulse the pulse instants (one a reference
    cycle). Lock also needs the phase to converge: a line fitted to the judged phases may
    drift by less than drift_deg a reference cycle, so that a slow creep through a
    bottleneck just outside an edge, which stays inside the spread for 20 cycles, is no lock."""
    n = _whole(n, "n")
    judged = _whole(judged, "judged", 20)
    least = _whole(least, "least", judged)
    spread = _positive(spread_deg, "spread_deg") / 360
    drift_limit = _positive(drift_deg, "drift_deg") / 360
    t_pulse = _pulses(t_pulse)
    if t_pulse.size < least + 1:
        raise ValueError(f"{t_pulse.size - 1} reference cycles, at least {least} needed")

    phase = pulse_phase(t, v, t_pulse)
    counts = ring_counts(t, v, t_pulse)
    residual = (phase - n * np.arange(phase.size))[-judged - 1:]
    window = t_pulse[-judged - 1:]
    tail = counts[-judged:]

    half = residual.size // 2
    growth = np.ptp(residual[half:]) > np.ptp(residual[:half + 1]) + spread / 10
    drift = float(np.polyfit(np.arange(residual.size, dtype=float), residual, 1)[0])
    locked = bool(np.all(tail == n) and np.ptp(residual) <= spread and not growth and abs(drift) < drift_limit)
    found = None if locked else orbit(residual, n, spread)
    share = coverage(residual)
    steps = np.diff(residual)
    slipped = abs(residual[-1] - residual[0]) >= 1.0 and (np.all(steps > 0) or np.all(steps < 0))
    if locked:
        kind = "lock"
    elif found is not None and found[1] == 2 and found[0] == 2 * n:
        kind = "period2"
    elif found is not None and found[0] != n * found[1]:
        kind = "fractional"
    elif share > BEAT_COVERAGE and slipped:
        kind = "beat"
    else:
        kind = "slip"

    result = {
        "locked": locked,
        "kind": kind,
        "spread_deg": float(360 * np.ptp(residual)),
        "drift_deg": 360 * drift,
        "coverage": share,
        "counts": counts,
        "orbit": found,
        "phase_deg": float(360 * np.mod(residual[-1], 1.0)),
    }
    if kind == "beat":
        # reference-cycle means, which follow f0 + c(phi) f_ref as the beat sweeps the circle
        means = np.diff(residual + n * np.arange(residual.size)) / np.diff(window)
        result.update(f_min=float(means.min()), f_max=float(means.max()), extremes="reference-cycle means")
    return result


def branch_phase(t, v, centres, period, lead, fit=6):
    """s0's phase at each pulse centre, in cycles, as the kicks scan reads it.

    v is s2 and lead how far s2's rising crossings trail s0's, in cycles. Each phase is
    extrapolated at the ring's free period from the `fit` rising crossings of v that end
    one before the last before the centre, which the pulse has not yet reached."""
    centres = _pulses(centres, minimum=1)
    period = _positive(period, "period")
    fit = _whole(fit, "fit", 2)
    try:
        lead = float(lead)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"lead is not a number: {lead!r}") from exc
    if not np.isfinite(lead):
        raise ValueError(f"lead must be finite, got {lead}")
    edges = measure.crossings(t, v, 0.0, "rise")
    last = np.searchsorted(edges, centres, side="right") - 1
    if np.any(last - fit < 0):
        raise ValueError(f"a pulse at {centres[np.argmin(last)]:.6g} s has fewer than {fit + 1} rising crossings before it")
    phase = np.empty(centres.size)
    for k, (centre, end) in enumerate(zip(centres, last)):
        times = edges[end - fit:end]
        phase[k] = np.mean(np.arange(end - fit, end) - (times - centre) / period)
    return np.mod(phase + lead, 1.0)


def circular_mean(phase):
    """Mean of phases in cycles on the circle, in [0, 1)."""
    phase = np.asarray(phase, dtype=float)
    if phase.size == 0 or not np.all(np.isfinite(phase)):
        raise ValueError("phases must be a non-empty array of finite values")
    return float(np.mod(np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi), 1.0))


def on_branch(phase, branch):
    """Whether a phase in cycles lies on the arc of the kicks' timed branch, from its start up through its zero to its end."""
    if not isinstance(branch, dict):
        raise ValueError(f"the branch must be a dict with zero, start and end, got {type(branch).__name__}")
    try:
        zero, start, end = (float(branch[key]) for key in ("zero", "start", "end"))
        phase = float(phase)
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"the branch or the phase is garbled: {exc!r}") from exc
    if not all(np.isfinite([zero, start, end, phase])):
        raise ValueError("the branch's phases and the phase must be finite")
    # a branch that runs the whole cycle starts and ends at one phase, so its span is taken as given
    span = float(branch["span"]) if "span" in branch else (end - start) % 1.0
    if not 0 < span <= 1 or (zero - start) % 1.0 > span:
        raise ValueError(f"the branch from {start:.4g} to {end:.4g} cycles does not hold its zero at {zero:.4g}")
    return bool((phase - start) % 1.0 <= span)


def settling_count(phase, settled, tolerance_deg, hold):
    """Reference cycles from the first pulse until the phase stays within tolerance_deg of `settled` for `hold` pulses in a row.

    phase holds the phase at every pulse in cycles, settled the phase it settles to; the
    count is the index of the first pulse of that run of pulses."""
    try:
        phase = np.asarray(phase, dtype=float)
        settled = float(settled)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"phase and settled must be numeric: {exc}") from exc
    hold = _whole(hold, "hold")
    tolerance = _positive(tolerance_deg, "tolerance_deg") / 360
    if not tolerance < 0.5:
        raise ValueError(f"tolerance_deg must be under 180, got {tolerance_deg}")
    if phase.ndim != 1 or phase.size < hold or not np.all(np.isfinite(phase)) or not np.isfinite(settled):
        raise ValueError(f"the phase needs at least {hold} finite values and a finite settled phase")
    error = np.mod(phase - settled + 0.5, 1.0) - 0.5
    inside = np.abs(error) <= tolerance
    for k in range(phase.size - hold + 1):
        if inside[k:k + hold].all():
            return k
    raise ValueError(f"the phase does not stay within {tolerance_deg} degrees for {hold} pulses in {phase.size}")


def stopped_run(t, v, t_pulse, n, first):
    """Verdict of a run stopped at a slip: its first reference cycle from `first` on without n ring cycles.

    v is a stage that the pulse does not drive, t_pulse the pulse instants up to the stop.
    None when every such cycle holds n, so that the stop was not a slip."""
    n = _whole(n, "n")
    first = _whole(first, "first", 0)
    t_pulse = _pulses(t_pulse)
    counts = ring_counts(t, v, t_pulse)
    if counts.size <= first:
        raise ValueError(f"{counts.size} reference cycles before the stop, cycle {first} is the first checked")
    slips = np.flatnonzero(counts[first:] != n)
    if slips.size == 0:
        return None
    cycle = first + int(slips[0])
    return {"locked": False, "kind": "stopped", "cycle": cycle, "count": int(counts[cycle]), "counts": counts,
            "orbit": None}


def loop_lock(t, v, t_pulse, n, f_ref, judged, mean_tol=5e-4, excursion_s=3e-12):
    """Closed-loop lock over the last `judged` reference cycles, by cycle means and phase excursion.

    The phase must stay within excursion_s of a fitted line, and that line may drift by no
    more than excursion_s over the judged cycles, so neither a wander nor a slow drift is lock."""
    n = _whole(n, "n")
    f_ref = _positive(f_ref, "f_ref")
    judged = _whole(judged, "judged", 2)
    mean_tol = _positive(mean_tol, "mean_tol")
    excursion_s = _positive(excursion_s, "excursion_s")
    t_pulse = _pulses(t_pulse)
    if t_pulse.size < judged + 1:
        raise ValueError(f"{t_pulse.size - 1} reference cycles, {judged} needed")
    spacing = np.diff(t_pulse) * f_ref
    if np.any(np.abs(spacing - 1) > 0.1):
        raise ValueError(f"pulse spacing is {spacing.min():.4g} to {spacing.max():.4g} reference periods")

    window = t_pulse[-judged - 1:]
    phase = pulse_phase(t, v, window)
    counts = ring_counts(t, v, window)
    f_ring = n * f_ref
    error = np.diff(phase) / np.diff(window) / f_ring - 1
    worst = error[np.argmax(np.abs(error))]

    offset = window - window[0]
    slope, intercept = np.polyfit(offset, phase, 1)
    excursion = np.max(np.abs(phase - (intercept + slope * offset))) / f_ring
    drift = abs(slope / f_ring - 1) * offset[-1]
    locked = bool(np.all(counts == n) and np.all(np.abs(error) <= mean_tol)
                  and excursion <= excursion_s and drift <= excursion_s)
    return {
        "locked": locked,
        "worst_mean_ppm": float(worst * 1e6),
        "excursion_ps": float(excursion * 1e12),
        "drift_ps": float(drift * 1e12),
        "slope_ppm": float((slope / f_ring - 1) * 1e6),
        "counts": counts,
    }


def runts(t, v, start, stop, fraction=0.5, shortest=0.25):
    """Half-cycles of v inside [start, stop] that a pulse has cut short or kept low.

    A half-cycle runs between successive crossings of zero. It is a runt when its peak
    stays under `fraction` of the record's median peak (a shallow excursion across zero)
    or when it lasts under `shortest` of the median half-cycle (a deep, brief one)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    crossing = measure.crossings(t, v, 0.0, "both")
    if crossing.size < 3:
        raise ValueError(f"v crosses zero {crossing.size} times, a runt needs whole half-cycles around it")
    index = np.searchsorted(t, crossing)
    peaks = np.maximum.reduceat(np.abs(v), index[:-1])[: index.size - 1]
    length = np.diff(crossing)
    low = (peaks < fraction * np.median(peaks)) | (length < shortest * np.median(length))
    inside = (crossing[:-1] >= start) & (crossing[1:] <= stop)
    return int(np.sum(inside & low))
