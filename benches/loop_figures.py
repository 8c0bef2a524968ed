"""Measures of the loop session: decisions, the lock verdict, the phases' edges, power and the spur."""

import numpy as np

from benches import judge, measure

PHASES = tuple(f"ph{k}" for k in range(8))
JUDGED = 20
FREQUENCY_CYCLES = 40
SPREAD_DEG = 2.0
# the one-way rule starts this many cycles after the step, whose own first cycle must read its sign
ONE_WAY_FROM = 4
VC1_AGREEMENT = 0.9
# a packet moves vc1 by about 20 uV; under this a cycle counts against its decision
VC1_STEP_MIN = 5e-6
# the ring's frequency between pulses is read from this long after a pulse centre to this long before the next
AFTER_PULSE = 1e-9
BEFORE_PULSE = 0.3e-9


def pulse_centres(t, inj, vdd):
    """Mid-points of inj_p's pulses at vdd / 2, and their widths."""
    rises = measure.crossings(t, inj, vdd / 2, "rise")
    falls = measure.crossings(t, inj, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count < 2 or np.any(falls[:count] <= rises[:count]) or np.any(rises[1:count] <= falls[:count - 1]):
        raise ValueError("inj_p gives no clean train of pulses")
    return (rises[:count] + falls[:count]) / 2, falls[:count] - rises[:count]


def decisions(t, early, late, bounds, vdd):
    """+1 for an early pulse, -1 for a late one, 0 for none, between each pair of consecutive bounds."""
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("the decisions need two or more rising bounds")
    marks = {}
    for name, v in (("early", early), ("late", late)):
        try:
            marks[name] = measure.crossings(t, v, vdd / 2, "rise")
        except ValueError:
            marks[name] = np.array([])
    found = []
    for k in range(bounds.size - 1):
        inside = {name: np.count_nonzero((edges >= bounds[k]) & (edges < bounds[k + 1])) for name, edges in marks.items()}
        if inside["early"] and inside["late"]:
            raise ValueError(f"reference cycle {k} has both an early and a late pulse")
        found.append(1 if inside["early"] else -1 if inside["late"] else 0)
    return np.array(found, dtype=int)


def vc1_steps(t, vc1, t_pulse):
    """vc1's change over each reference cycle that starts at a pulse; the last pulse starts none."""
    values = np.interp(np.asarray(t_pulse, dtype=float), t, vc1)
    if not np.all(np.isfinite(values)):
        raise ValueError("vc1 is not a number at every pulse")
    return np.diff(values)


def pump_agreement(steps, decided, smallest=VC1_STEP_MIN):
    """(agreeing, counted): decisions whose cycle moved vc1 their way by at least `smallest`.

    An early decision must lower vc1, since the ring is fast and its gain is positive. A
    cycle without a decision is not counted; a step under `smallest` counts against."""
    steps = np.asarray(steps, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if steps.shape != decided.shape:
        raise ValueError(f"{steps.size} vc1 steps for {decided.size} decisions")
    made = decided != 0
    agreeing = made & (-decided * steps >= smallest)
    return int(np.count_nonzero(agreeing)), int(np.count_nonzero(made))


def stage_lead(t, s0, s2, start, stop):
    """How far s0's rising crossings run ahead of s2's over [start, stop], in ring cycles (about 0.25)."""
    kept = (t >= start) & (t <= stop)
    rise0 = measure.crossings(t[kept], s0[kept], 0.0, "rise")
    rise2 = measure.crossings(t[kept], s2[kept], 0.0, "rise")
    if rise0.size < 4 or rise2.size < 4:
        raise ValueError(f"{rise0.size} and {rise2.size} rising crossings of s0 and s2, four of each needed")
    period = float(np.median(np.diff(rise2)))
    rise2 = rise2[rise2 > rise0[0]]
    last0 = rise0[np.searchsorted(rise0, rise2, side="right") - 1]
    lead = (rise2 - last0) / period
    return float(np.angle(np.mean(np.exp(2j * np.pi * lead))) / (2 * np.pi) % 1.0)


def settled(phase, judged=JUDGED, spread_deg=SPREAD_DEG):
    """Spread over the last `judged` phases (cycles, unwrapped) within spread_deg, with no growth.

    Growth: the second half's spread exceeds the first half's by more than a tenth of the limit."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < judged or not np.all(np.isfinite(phase)):
        raise ValueError(f"the lock judge needs {judged} finite phases, got {phase.size}")
    last = 360 * phase[-judged:]
    half = judged // 2
    spread = float(np.ptp(last))
    growth = float(np.ptp(last[half:]) - np.ptp(last[:half + 1]))
    return {"settled": bool(spread <= spread_deg and growth <= spread_deg / 10), "spread_deg": spread,
            "growth_deg": growth}


def crossing_cycle(vc1_at_pulses, rest, side):
    """First pulse at which vc1 has reached the rest from the side it started on (side -1: from below); None if never."""
    values = np.asarray(vc1_at_pulses, dtype=float)
    if side not in (-1, 1) or not np.all(np.isfinite(values)) or not np.isfinite(rest):
        raise ValueError("vc1, the rest and the side must be finite, the side -1 or +1")
    past = np.flatnonzero(side * (values - rest) <= 0)
    return int(past[0]) if past.size else None


def one_way(decided, first, crossed, sign):
    """The tracking rule: from `first` until the crossing every decision reads `sign`, after it both signs.

    Returns (one way before the crossing, both signs after it, cycles from the crossing to the
    first decision of the other sign, None when there is none). A crossing at or before `first`
    leaves nothing to read one way, which counts as met."""
    decided = np.asarray(decided, dtype=int)
    if sign not in (-1, 1):
        raise ValueError(f"the offset's sign must be -1 or +1, got {sign!r}")
    if crossed is None:
        return bool(np.all(decided[first:] == sign)), False, None
    before = decided[first:max(first, crossed)]
    after = decided[max(first, crossed):]
    other = np.flatnonzero(decided[crossed:] == -sign)
    return (bool(np.all(before == sign)), bool(np.any(after == 1) and np.any(after == -1)),
            int(other[0]) if other.size else None)


def frequency_error_ppm(edges, start, stop, n, cycles):
    """Mean frequency of one phase over [start, stop] (cycles reference periods) against n a cycle, in ppm."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or start < edges[0] or stop > edges[-1]:
        raise ValueError("the rising edges do not cover the window")
    index = np.arange(edges.size, dtype=float)
    made = np.interp(stop, edges, index) - np.interp(start, edges, index)
    return (made / (n * cycles) - 1) * 1e6


def spacing_errors(edges, start, stop, period):
    """Worst |spacing - T/8| in s over every edge of phase k in [start, stop] to the next edge of phase k + 1.

    edges is a list of eight arrays, phase 0 to 7, all of one kind (rising or falling)."""
    if len(edges) != 8:
        raise ValueError(f"{len(edges)} phases of edges, eight needed")
    worst, where = 0.0, None
    for k in range(8):
        own = np.asarray(edges[k], dtype=float)
        following = np.asarray(edges[(k + 1) % 8], dtype=float)
        own = own[(own >= start) & (own <= stop)]
        if own.size == 0:
            raise ValueError(f"phase {k} has no edge in the window")
        index = np.searchsorted(following, own, side="right")
        if np.any(index >= following.size):
            raise ValueError(f"phase {(k + 1) % 8} has no edge after phase {k}'s last in the window")
        error = following[index] - own - period / 8
        j = int(np.argmax(np.abs(error)))
        if abs(error[j]) > abs(worst):
            worst, where = float(error[j]), (k, float(own[j]))
    return worst, where


def duty_cycle(rises, falls, start, cycles):
    """High share of one phase over `cycles` whole ring cycles from its first rising edge at or after start."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    first = int(np.searchsorted(rises, start))
    if first + cycles >= rises.size:
        raise ValueError(f"{rises.size - first} rising edges after the start, {cycles + 1} needed")
    span = rises[first:first + cycles + 1]
    index = np.searchsorted(falls, span[:-1])
    if np.any(index >= falls.size) or np.any(falls[index] >= span[1:]):
        raise ValueError("a ring cycle has no falling edge between its rising edges")
    return float(np.sum(falls[index] - span[:-1]) / (span[-1] - span[0]))


def spur_dbc(edges, n, cycles):
    """Reference spur of one phase from its rising edges over `cycles` whole reference cycles (n edges each).

    The edges' departure from a line is fitted at the reference tone, one period every n
    edges; its amplitude A gives a phase modulation of 2 pi A / T and each sideband lies at
    20 log10(pi A / T) below the carrier."""
    edges = np.asarray(edges, dtype=float)
    count = n * cycles
    if edges.ndim != 1 or edges.size < count or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{edges.size} edges, {count} finite rising ones needed")
    edges = edges[:count]
    index = np.arange(count, dtype=float)
    # line and tone fitted together, so the line takes no part of the tone over a short record
    basis = np.column_stack((np.ones(count), index, np.cos(2 * np.pi * index / n), np.sin(2 * np.pi * index / n)))
    (_, slope, cosine, sine), *_ = np.linalg.lstsq(basis, edges, rcond=None)
    amplitude = np.hypot(cosine, sine)
    return float(20 * np.log10(max(np.pi * amplitude / slope, 1e-12)))


def between_pulses(t, s2, t_pulse):
    """s2's mean frequency between pulses: from AFTER_PULSE past each centre to BEFORE_PULSE before the next."""
    t_pulse = np.asarray(t_pulse, dtype=float)
    edges = measure.crossings(t, s2, 0.0, "rise")
    rates = []
    for start, stop in zip(t_pulse[:-1], t_pulse[1:]):
        inside = edges[(edges >= start + AFTER_PULSE) & (edges <= stop - BEFORE_PULSE)]
        if inside.size < 4:
            raise ValueError(f"{inside.size} rising crossings of s2 between the pulses at {start:.6g} and {stop:.6g} s")
        rates.append(np.polyfit(inside - inside[0], np.arange(inside.size, dtype=float), 1)[0])
    return float(np.mean(rates))


def cycle_counts(edges, t_pulse):
    return judge.cycle_counts(edges, t_pulse)
