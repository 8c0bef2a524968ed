"""Kicks for the loop bench: a first round over the whole cycle, then filling that is coarse outside the settling window and fine inside."""

import math
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import kicks, spice
from model import cycle_map
from model.correction import Correction

# The first round is the kicks bench's own, golden-ratio spacing. Where c(phi) falls at a
# slope near -1 the pulse resets the ring's phase, so that round can leave a wide hole
# (89.6 degrees at tt in the loop bench on commit 24455c4, schematic).
FIRST_KICKS = 36
FIRST_GAP = 0.5
# after filling, 36 phases or more over the whole cycle, no gap over 1.5 times their spacing
COARSE_PHASES = 36
COARSE_GAP = 1.5 / COARSE_PHASES
# inside the window, as many phases a cycle as the whole-cycle scan of 72
WINDOW_DENSITY = 72
# the map must bring a settling run back within this of its fixed point, in cycles
SETTLED = 1.0 / 360


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def unwrap(phi, centre):
    """Phases moved by whole cycles to within half a cycle of centre."""
    return centre + (np.asarray(phi, dtype=float) - centre + 0.5) % 1.0 - 0.5


def in_window(phi, window):
    low, high = window
    return (np.asarray(phi, dtype=float) - low) % 1.0 <= high - low


def window_point(delta, curve, n, window):
    """(phi, beta) of the stable fixed point at delta inside the window, or None.

    Of several, the one with beta nearest 1, as cycle_map.fixed_point takes it."""
    phi, beta = cycle_map.fixed_points(delta, curve, n)
    kept = (beta > 0) & (beta < 2) & in_window(phi, window)
    if not kept.any():
        return None
    phi, beta = phi[kept], beta[kept]
    best = int(np.argmin(np.abs(1 - beta)))
    return float(phi[best]), float(beta[best])


def window_zeros(curve, window):
    """(phi, beta) of the zeros that c falls through inside the window."""
    phi, beta = curve.zeros()
    kept = in_window(phi, window)
    return phi[kept], beta[kept]


def settling_window(curve, n, offsets_ppm, phase_error, cycles, margin):
    """(zero, (low, high)): the stable zero that the runs use and the window of phases they pass through, in cycles.

    The zero is the map's stable point at delta = 0 (beta nearest 1). For each free-running
    offset from N f_ref in offsets_ppm the window holds the fixed point there and the map's
    path from it plus phase_error over `cycles` cycles, each widened by margin; bounds are
    unwrapped around the zero."""
    found = cycle_map.fixed_point(0.0, curve, n)
    if found is None:
        raise spice.SimulationError("the coarse kicks give no stable zero at N f_ref")
    zero = found[0]
    visited = [zero]
    for ppm in offsets_ppm:
        delta = 1 / (1 + ppm * 1e-6) - 1
        phi, beta = cycle_map.fixed_points(delta, curve, n)
        stable = (beta > 0) & (beta < 2)
        if not stable.any():
            raise spice.SimulationError(f"the coarse kicks give no stable lock {ppm:+.0f} ppm from N f_ref")
        point = float(phi[stable][np.argmin(np.abs(unwrap(phi[stable], zero) - zero))])
        path = cycle_map.run(point + phase_error, delta, curve, n, cycles)
        if abs(path[-1] - point) > SETTLED:
            raise spice.SimulationError(
                f"at {ppm:+.0f} ppm the map takes a start at {360 * ((point + phase_error) % 1.0):.1f} degrees "
                f"to {360 * (path[-1] % 1.0):.1f} degrees in {cycles} cycles, not to its fixed point at "
                f"{360 * point:.1f} degrees")
        visited += [point, *path]
    visited = unwrap(visited, zero)
    low, high = float(visited.min() - margin), float(visited.max() + margin)
    if high - low >= 1 - 2 * margin:
        raise spice.SimulationError(f"the settling window from {360 * low:.1f} to {360 * high:.1f} degrees "
                                    "leaves too little of the cycle to the coarse round")
    return zero, (low, high)


def _gaps(ring, window):
    """(left, right) of each gap between sorted phases of [low, low + 1), clipped to the window."""
    low, high = window
    points = np.concatenate(([ring[-1] - 1], ring, [ring[0] + 1]))
    return np.maximum(points[:-1], low), np.minimum(points[1:], high)


def _ring(phases, window):
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0:
        raise ValueError("no kick phases to fill between")
    return np.sort(window[0] + (phases - window[0]) % 1.0)


def window_targets(known, window, count):
    """`count` phases inside the window, each put in the middle of the window's widest gap left so far."""
    ring = _ring(known, window)
    targets = []
    for _ in range(count):
        left, right = _gaps(ring, window)
        k = int(np.argmax(right - left))
        middle = (left[k] + right[k]) / 2
        targets.append(middle % 1.0)
        ring = np.sort(np.append(ring, middle))
    return targets


def window_gap(phases, window):
    """Widest gap between the phases, in cycles, counted inside the window only."""
    left, right = _gaps(_ring(phases, window), window)
    return float(np.max(right - left))


def cycle_targets(known, least, widest):
    """kicks.gap_targets' phases until the cycle holds `least` phases and none of its gaps is wider than `widest`."""
    known = np.mod(np.asarray(known, dtype=float), 1.0)
    for count in range(4 * least + 1):
        targets = kicks.gap_targets(known, count)
        ring = np.sort(np.append(known, targets) % 1.0)
        if ring.size >= least and np.diff(np.append(ring, ring[0] + 1)).max() <= widest:
            return targets
    raise ValueError(f"{4 * least} phases do not bring the widest gap under {widest:.4g} cycles")


def covers(window, inner):
    """inner, moved by whole cycles next to window, lies inside it."""
    shift = round((sum(window) - sum(inner)) / 2)
    return window[0] <= inner[0] + shift and inner[1] + shift <= window[1]


def shortfall(phase, window, needed, spare):
    """Target phases that bring the cycle and the window up to their counts, with `spare` more in the window."""
    targets = cycle_targets(phase, COARSE_PHASES, COARSE_GAP)
    known = np.append(phase, targets)
    short = needed - int(np.count_nonzero(in_window(known, window)))
    if short > 0:
        targets = targets + window_targets(known, window, short + spare)
    return targets


def scan(corner, band, vctl, pw, folder, window_for, workers=2, drive=None):
    """c(phi) from a first round over the whole cycle and gap-filling that favours a window, in folder.

    window_for(curve) takes the first round's Correction and gives (zero, (low, high)), the
    window in cycles of s0's phase. One gap-filling round (kicks.SPARE more in the window),
    then for what merging leaves short one pulse a run, bring the whole cycle to COARSE_PHASES
    and COARSE_GAP and the window to as many phases a cycle as a whole-cycle scan of
    WINDOW_DENSITY. phase and shift are as kicks.scan gives them; drive is a recorded refbuf
    from kicks.record_drive, or None for the refbuf itself."""
    folder = Path(folder)
    setup = (corner, band, vctl, pw, None)
    period = 1 / kicks.TARGET

    def round_of(plans, name):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = [pool.submit(kicks.run_kicks, setup, folder / f"{name}{w}", plan, drive=drive)
                    for w, plan in enumerate(plans)]
            return [job.result() for job in jobs]

    start = cpu_seconds()
    runs = round_of(kicks.first_schedule(workers, math.ceil(FIRST_KICKS / workers), period), "first")
    first_cpu = cpu_seconds() - start
    period = float(np.median([run["period"] for run in runs]))
    phase, shift, _, _ = kicks.joined(runs)
    try:
        first = Correction(phase, shift, kind="linear", max_gap=FIRST_GAP)
    except ValueError as exc:
        raise spice.SimulationError(f"the first round of kicks gives no curve: {exc}") from exc
    zero, window = window_for(first)
    needed = math.ceil((window[1] - window[0]) * WINDOW_DENSITY)

    for name, spare, split in (("fill", kicks.SPARE, workers), ("fill_more", 0, None)):
        phase, _, _, lead = kicks.joined(runs)
        targets = shortfall(phase, window, needed, spare)
        if not targets:
            break
        known = {key: np.concatenate([run[key] for run in runs]) for key in ("phase_s2", "shift")}
        # one pulse a run in the last round, which places each within a hundredth of a degree
        plans = kicks.gap_schedule(dict(runs[0], **known), [(phi - lead) % 1.0 for phi in targets],
                                   split or len(targets), period)
        runs += round_of(plans, name)

    phase, shift, runts, lead = kicks.joined(runs)
    inside = int(np.count_nonzero(in_window(phase, window)))
    gaps = np.diff(np.append(phase, phase[0] + 1))
    if phase.size < COARSE_PHASES or gaps.max() > COARSE_GAP or inside < needed:
        raise spice.SimulationError(
            f"after merging, {phase.size} kick phases with a widest gap of {360 * gaps.max():.1f} degrees, "
            f"{inside} of them inside the settling window; {COARSE_PHASES}, {360 * COARSE_GAP:.1f} and {needed} needed")

    return {
        "phase": phase, "shift": shift, "runts": runts, "s0_lead_cycles": lead, "ring_period_s": period,
        "single_phase": np.concatenate([(run["phase_s2"] + lead) % 1.0 for run in runs]),
        "taps": np.concatenate([run["taps"] for run in runs]),
        "first_phases": int(kicks.joined(runs[:workers])[0].size), "first_kicks": int(sum(run["shift"].size for run in runs[:workers])),
        "first_cpu_s": first_cpu, "kicks": int(sum(run["shift"].size for run in runs)),
        "zero": zero, "window": window, "window_phases": inside, "window_needed": needed,
        "window_gap": window_gap(phase, window), "largest_gap": float(gaps.max()),
        "pulse_width_s": float(np.mean([run["width"] for run in runs])),
        "pulse_delay_s": float(np.median([run["delay"] for run in runs])),
    }
