"""The loop's settling run and rest search: the behavioural ring and dividers among the other blocks as transistors."""

import math
import re
import resource
from pathlib import Path

import numpy as np

from benches import judge, measure, spice
from benches.loop_kicks import in_window, unwrap, window_point
from benches.loop_ring import error_ppm, free_frequency, injected_stage, vctl_for
from model import cycle_map

HERE = Path(__file__).resolve().parent
SETTLE_DECK = HERE / "loop_settle.sp"

F_REF = 150e6
FIRST_EDGE = 2e-9
EDGE = 100e-12

SETTLE_CYCLES = 30
SETTLE_JUDGED = 20
SETTLE_OFFSET_PPM = 120.0
SETTLE_PHASE_ERROR = 0.2
# rest point search: cycles to settle, then a ramp of the free-running offset
REST_SETTLE = 4
REST_CYCLES = 16
REST_SPAN_PPM = 800.0


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def reference_pwl(vdd, first, cycles, step_after=None, step=0.0):
    """50 ohm reference: rising edges at first + k T_ref, those after step_after later by step."""
    period = 1 / F_REF
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        rise = first + k * period + (step if step_after is not None and k > step_after else 0.0)
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vref refsrc 0 pwl({text})"


def band_bits(band):
    return {f"b{k}": (band >> k) & 1 for k in range(5)}


def settle_text(setup, vctl, phase_start):
    """Settling deck from vctl (ring at its fitted frequency there), ring phase phase_start at the first pulse."""
    n, target, vdd = setup["n"], setup["target"], setup["vdd"]
    text = SETTLE_DECK.read_text()
    text = re.sub(r"^vref .*$", reference_pwl(vdd, FIRST_EDGE, SETTLE_CYCLES + 1), text, flags=re.MULTILINE)
    text = text.replace("* DIVIDER_MODEL", f".model divide_n d_fdiv(div_factor={n} high_cycles={n // 2})")
    text = text.replace("* DAC_MODEL", f".model divided_bridge dac_bridge(out_low=0 out_high={vdd:g} t_rise=50p t_fall=50p)")
    text = text.replace("* RING_MODEL", setup["model"])
    text = text.replace("* INJECTED_STAGE", injected_stage((spice.ROOT / "blocks" / "ring.spice").read_text()))
    centre = FIRST_EDGE + EDGE / 2 + setup["pulse_delay"]
    drift = (free_frequency(setup["curve"], vctl) - target) * centre
    angle = 2 * math.pi * (phase_start - target * centre - drift)
    x, y = math.cos(angle), math.sin(angle)
    initial = (f".ic v(vctl)={vctl:.6f} v(vc1)={vctl:.6f} v(xmodel.xs)={x:.6f} v(xmodel.ys)={y:.6f}"
               f" v(xmodel.hx)={x:.6f} v(xmodel.hy)={y:.6f}")
    text = text.replace("* INITIAL", initial)
    params = band_bits(setup["band"])
    params.update(bpw1=(setup["pw"] >> 1) & 1, bpw0=setup["pw"] & 1, dly=setup["dly"],
                  tstep=f"{1 / (50 * target):.4g}",
                  tstop=f"{FIRST_EDGE + (SETTLE_CYCLES + 0.5) / F_REF:.6g}")
    return spice.set_params(text, params)


# measures shared by both runs

def pulse_centres(t, inj, vdd):
    rises = measure.crossings(t, inj, vdd / 2, "rise")
    falls = measure.crossings(t, inj, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count < 2 or np.any(falls[:count] <= rises[:count]):
        raise ValueError("inj_p gives no clean train of pulses")
    return (rises[:count] + falls[:count]) / 2


def decisions(t, early, late, t_pulse, vdd):
    """+1 for an early pulse, -1 for a late one, 0 for none, in each reference cycle after a pulse."""
    found = []
    bounds = np.append(t_pulse, np.inf)
    marks = {}
    for name, v in (("early", early), ("late", late)):
        try:
            marks[name] = measure.crossings(t, v, vdd / 2, "rise")
        except ValueError:
            marks[name] = np.array([])
    for k in range(t_pulse.size):
        inside = {name: np.count_nonzero((edges >= bounds[k]) & (edges < bounds[k + 1])) for name, edges in marks.items()}
        if inside["early"] and inside["late"]:
            raise ValueError(f"reference cycle {k} has both an early and a late pulse")
        found.append(1 if inside["early"] else -1 if inside["late"] else 0)
    return np.array(found, dtype=int)


def sign_changes(decided):
    made = decided[decided != 0]
    return int(np.count_nonzero(np.diff(made) != 0)) if made.size > 1 else 0


def stage_at(phase):
    """Name and signed distance in cycles of the ring crossing nearest a ring phase (s0 rising at 0)."""
    best = None
    for k in range(4):
        for polarity, shift in (("rise", 0.0), ("fall", 0.5)):
            distance = (phase - k / 8 - shift + 0.5) % 1.0 - 0.5
            if best is None or abs(distance) < abs(best[1]):
                best = (f"s{k} {polarity}", distance)
    return best


def window_marks(t, data, t_pulse):
    """Ring phase in cycles and the ring model's window mark at each pulse centre, as the model holds them."""
    mark = np.interp(t_pulse, t, data["v(xmodel.inside)"])
    phase = np.mod(np.interp(t_pulse, t, data["v(xmodel.phase)"]), 1.0)
    if not (np.all(np.isfinite(mark)) and np.all(np.isfinite(phase))):
        raise ValueError("the ring model's phase or window mark is not a number at every pulse")
    inside = np.abs(mark - 1) <= 0.01
    if np.any(~inside & (np.abs(mark) > 0.01)):
        raise ValueError("the ring model's window mark is neither 0 nor 1 at some pulse")
    return phase, inside


def outside_reason(phase, inside, window):
    outside = np.flatnonzero(~inside)
    if not outside.size:
        return None
    k = int(outside[0])
    counted = f"{outside.size} pulses" if outside.size > 1 else "one pulse"
    return (f"{counted} met the ring outside the kicks window ({360 * (window[0] % 1.0):.1f} to "
            f"{360 * (window[1] % 1.0):.1f} degrees), the first in cycle {k} at {360 * phase[k]:.1f} degrees")


# settling run

def nearer_side(rest, target, minus, plus):
    """(side, to_plus, to_minus): side +1 when the map's plus edge lies nearer the rest point, else -1.

    Edges and distances are offsets delta = N f_ref / f_free - 1, minus given as a magnitude; the
    rest point sits at target / rest - 1. On the plus side the ring runs slow of the reference."""
    at = target / rest - 1
    to_plus, to_minus = plus - at, minus + at
    return (1 if to_plus <= to_minus else -1), to_plus, to_minus


def crossed_rest(errors, step_ppm):
    """The free-running error reached the far side of the rest point from its start, or one tracking step from it.

    errors are at the pulses, the first the start. The tracking loop swings in a limit cycle
    longer than a run (the loop bench at tt on commit 24455c4, behavioural ring among schematic
    blocks: vc1 went from +120 to -80 and back to +82 ppm in the 30 cycles of its run from above
    the rest point), so the crossing is looked for over the whole run, not at its end. Within
    one step counts, as a step can carry the error over the rest point between two pulses. A
    step that moved away from the rest point (reversed tracking) counts as none."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)) or errors[0] == 0:
        raise ValueError("the free-running error needs a start off the rest point and later values")
    reach = step_ppm if np.isfinite(step_ppm) and step_ppm > 0 else 0.0
    return bool(np.any(np.sign(errors[0]) * errors[1:] <= reach))


def tracking_step(errors, decided):
    """ppm that one early decision takes off the free-running error, fitted over the run; nan without decisions.

    errors[k] is at pulse k and follows the decisions before it."""
    made = np.concatenate(([0], np.cumsum(decided[:-1])))
    if np.ptp(made) == 0:
        return float("nan")
    return float(-np.polyfit(made, errors, 1)[0])


def ignored_cycles(correction, n, delta_start, delta_rest, phase_start, window, cycles):
    """Cycles until the map's pull-in from phase_start no longer outweighs the frequency error in a decision.

    The sampler's turn sits at the rest point's fixed point, so a decision follows the start's
    frequency error once the phase lies within half the distance between the two fixed points
    of its own; cycles + 1 when it never does."""
    start = window_point(delta_start, correction, n, window)
    rest = window_point(delta_rest, correction, n, window)
    if start is None or rest is None:
        raise ValueError("the kicks give no stable lock inside their window at the start or at the rest point")
    offset = abs(float(unwrap(rest[0], start[0])) - start[0])
    path = cycle_map.run(phase_start, delta_start, correction, n, cycles)
    outside = np.flatnonzero(np.abs(path - start[0]) > offset / 2)
    return int(outside[-1]) + 1 if outside.size else 0


def analyse_settle(data, curve, n, rest, vdd, window, ignored, judged=SETTLE_JUDGED):
    """Lock, decisions and free-running error; errors are taken against rest, the ring's frequency at the rest point.

    Decisions are counted after the first `ignored` cycles. figures["reasons"] lists, for a
    run that is not locked, each test it failed."""
    t = data["time"]
    s0 = data["v(s0p)"] - data["v(s0n)"]
    s2 = data["v(s2p)"] - data["v(s2n)"]
    t_pulse = pulse_centres(t, data["v(inj_p)"], vdd)
    if t_pulse.size <= ignored + 1:
        raise ValueError(f"{t_pulse.size} pulses, more than the {ignored} ignored cycles and one more needed")
    lock = judge.loop_lock(t, s2, t_pulse, n, F_REF, judged)
    decided = decisions(t, data["v(early)"], data["v(late)"], t_pulse, vdd)
    model_phase, inside = window_marks(t, data, t_pulse)

    vctl, vc1 = data["v(vctl)"], data["v(vc1)"]
    last = t >= t_pulse[-2]
    start_ppm = error_ppm(curve, vctl[0], rest)
    end_ppm = error_ppm(curve, float(np.mean(vctl[last])), rest)
    vc1_end_ppm = error_ppm(curve, float(np.mean(vc1[last])), rest)

    # Each pump packet moves vctl at once and vc1 only as it settles on C1 over some cycles,
    # so the crossing and the step are read on vc1, which holds what tracking has summed.
    errors = error_ppm(curve, np.interp(t_pulse, t, vc1), rest)
    step_ppm = tracking_step(errors, decided)
    crossed = crossed_rest(errors, step_ppm)

    counted = decided[ignored:]
    counted_early = int(np.count_nonzero(counted == 1))
    counted_late = int(np.count_nonzero(counted == -1))
    both = counted_early > 0 and counted_late > 0

    reasons = []
    if not lock["locked"]:
        reasons.append(f"the phase has not settled over the last {judged} cycles (excursion "
                       f"{lock['excursion_ps']:.2f} ps, drift {lock['drift_ps']:.2f} ps, worst cycle mean "
                       f"{lock['worst_mean_ppm']:+.1f} ppm)")
    nearest_ppm = float(errors[np.argmin(np.sign(errors[0]) * errors)])
    if not crossed:
        reasons.append(f"vc1's free-running error went from {errors[0]:+.1f} ppm no nearer the rest point than "
                       f"{nearest_ppm:+.1f} ppm, short of it by more than one tracking step ({step_ppm:.1f} ppm)")
    if not both:
        reasons.append(f"after the first {ignored} cycles the decisions read {counted_early} early and "
                       f"{counted_late} late")
    outside = outside_reason(model_phase, inside, window)
    if outside:
        reasons.append(outside)

    phase = np.mod(judge.pulse_phase(t, s0, t_pulse), 1.0)
    clock = measure.crossings(t, data["v(samp_clk)"], vdd / 2, "rise")
    clock = clock[clock > t_pulse[-judged - 1]]
    at_clock = np.mod(judge.pulse_phase(t, s0, clock), 1.0) if clock.size else np.array([np.nan])
    nearest, distance = stage_at(float(at_clock[-1]))
    s2_distance = (float(at_clock[-1]) - 0.25 + 0.25) % 0.5 - 0.25

    # a right decision says early while the ring runs fast
    fast = np.sign(error_ppm(curve, np.interp(t_pulse, t, vctl), rest))
    return {
        "locked": int(not reasons),
        "phase_settled": int(lock["locked"]),
        "crossed_rest": int(crossed),
        "both_signs": int(both),
        "pulses_outside_window": int(np.count_nonzero(~inside)),
        "error_shrunk": int(abs(end_ppm) < abs(start_ppm)),
        "sign_changes": sign_changes(decided),
        "early": int(np.count_nonzero(decided == 1)),
        "late": int(np.count_nonzero(decided == -1)),
        "counted_early": counted_early,
        "counted_late": counted_late,
        "decisions_agreeing": int(np.count_nonzero((decided != 0) & (decided == fast))),
        "ignored_cycles": int(ignored),
        "tracking_step_ppm": step_ppm,
        "vc1_nearest_ppm": nearest_ppm,
        "start_ppm": start_ppm,
        "end_ppm": end_ppm,
        "vc1_end_ppm": vc1_end_ppm,
        "vctl_start_v": float(vctl[0]),
        "vctl_end_v": float(np.mean(vctl[last])),
        "vc1_end_v": float(np.mean(vc1[last])),
        "excursion_ps": lock["excursion_ps"],
        "worst_mean_ppm": lock["worst_mean_ppm"],
        "lock_phase_deg": 360 * float(phase[-1]),
        "start_phase_deg": 360 * float(phase[0]),
        "clock_phase_deg": 360 * float(at_clock[-1]),
        "nearest_crossing": nearest,
        "nearest_crossing_ps": distance / (n * F_REF) * 1e12,
        "s2_crossing_ps": s2_distance / (n * F_REF) * 1e12,
        "pulse_delay_s": float(t_pulse[0] - FIRST_EDGE - EDGE / 2),
        "cycles": int(t_pulse.size - 1),
        "reasons": reasons,
    }


def run_settle(folder, text, curve, n, rest, vdd, window, ignored, assumed_delay, corner=None):
    before = cpu_seconds()
    # by hand, without sign-off's header, the deck takes this corner's models
    spice.run(text, folder, corner=corner, name="loop_settle")
    cpu = cpu_seconds() - before
    figures = analyse_settle(spice.read_table(Path(folder) / "loop_settle.txt"), curve, n, rest, vdd, window, ignored)
    # the behavioural ring reads its phase at the pulse centre that the kicks scan measured
    figures["model_pulse_centre_error_ps"] = (figures["pulse_delay_s"] - assumed_delay) * 1e12
    return figures, cpu


# rest point

def rest_text(setup, phase_start):
    """Settling deck with the pump's tracking input off and vctl forced along a ramp.

    After REST_SETTLE cycles at -REST_SPAN_PPM the ring's free-running offset rises
    linearly to +REST_SPAN_PPM over REST_CYCLES cycles."""
    curve, target = setup["curve"], setup["target"]
    text = settle_text(setup, vctl_for(curve, target * (1 - REST_SPAN_PPM * 1e-6)), phase_start)
    ramp_start = FIRST_EDGE + (REST_SETTLE - 0.5) / F_REF
    points = []
    for k in range(REST_CYCLES + 1):
        ppm = -REST_SPAN_PPM + 2 * REST_SPAN_PPM * k / REST_CYCLES
        points.append((ramp_start + k / F_REF, vctl_for(curve, target * (1 + ppm * 1e-6))))
    pwl = " ".join(f"{time:.6e} {value:.6f}" for time, value in [(0.0, points[0][1])] + points)
    text, count = re.subn(r"^xlpf vctl vc1 0 lpf$", f"vforce vctl 0 pwl({pwl})\nxlpf vforced vc1 0 lpf", text, flags=re.MULTILINE)
    text, count2 = re.subn(r"^(xcp up dn late early pfd_en) trk_en ", r"\1 0 ", text, flags=re.MULTILINE)
    if count != 1 or count2 != 1:
        raise spice.SimulationError("the settling deck has no single lpf and pump line to change for the rest search")
    text = re.sub(r"^\.ic v\(vctl\)=\S+ ", ".ic ", text, flags=re.MULTILINE)
    stop = FIRST_EDGE + (REST_SETTLE + REST_CYCLES + 0.5) / F_REF
    return spice.set_params(text, {"tstop": f"{stop:.6g}"})


def find_rest(data, correction, n, vdd, window):
    """Phase at the pulse where the ramp's decisions turn from late to early, and the offset it needs.

    None when the ramp shows no such turn; a pulse outside the kicks window fails the search."""
    t = data["time"]
    s0 = data["v(s0p)"] - data["v(s0n)"]
    t_pulse = pulse_centres(t, data["v(inj_p)"], vdd)
    outside = outside_reason(*window_marks(t, data, t_pulse), window)
    if outside:
        raise spice.SimulationError(f"rest search: {outside}")
    decided = decisions(t, data["v(early)"], data["v(late)"], t_pulse, vdd)[REST_SETTLE:]
    phase = np.mod(judge.pulse_phase(t, s0, t_pulse), 1.0)[REST_SETTLE:]
    turns = [k for k in range(decided.size - 1) if decided[k] == -1 and decided[k + 1] == 1]
    if len(turns) != 1:
        return None
    k = turns[0]
    phi = float(np.angle(np.exp(2j * np.pi * phase[k]) + np.exp(2j * np.pi * phase[k + 1])) / (2 * np.pi) % 1.0)
    if not in_window(phi, window):
        raise spice.SimulationError(f"rest search: the turn at {360 * phi:.2f} degrees lies outside the kicks window")
    delta = cycle_map.offset_for(float(correction(phi)), n)
    return {"phase": phi, "delta": delta, "cycle": k, "step_deg": 360 * float(abs((phase[k + 1] - phase[k] + 0.5) % 1.0 - 0.5))}
