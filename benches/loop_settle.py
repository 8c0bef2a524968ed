"""The loop's settling deck: the top level with a behavioural ring and dividers, its CAL search, rest search and settling run."""

import math
import re
import resource
from pathlib import Path
from string import Template

import numpy as np

from benches import judge, measure, spice
from benches.loop_kicks import in_window, unwrap, window_point
from benches.loop_ring import error_ppm, free_frequency, vctl_for
from model import calibration, cycle_map

HERE = Path(__file__).resolve().parent
TOP_DECK = HERE / "loop.sp"
MODELS = HERE / "loop_models.spice"
# the top's blocks that the settling deck replaces, and nothing else
REPLACED = ("ring", "div2", "div34", "phbuf")
# behavioural div2 levels: 400 uA into the latch's 1.14 kohm loads
DIV_COMMON_DROP = 0.228
DIV_AMPLITUDE = 0.228

F_REF = 150e6
FIRST_EDGE = 2e-9
EDGE = 100e-12

# At 24 cycles the tt and fast runs still read late in every cycle after the first two: the
# pump moves vc1 by about 13.5 ppm a decision, and vctl settles up to 0.22 mV below vc1
# (doc/failures/loop-settle-verdict-early.rst)
SETTLE_CYCLES = 36
SETTLE_JUDGED = 20
LOCKED_CYCLES = 40
SETTLE_OFFSET_PPM = 120.0
SETTLE_PHASE_ERROR = 0.2
# vc1 must step with this share of the counted decisions, and by at least VC1_STEP_MIN
VC1_AGREEMENT = 0.9
VC1_STEP_MIN = 5e-6
END_LIMIT_PPM = 300.0

# CAL and the rest search, one session on the settling deck with the pump off
# The readings and code changes fall 5 ns after each rising reference edge: the held
# decision is settled there, and the trim node sits low between the falling and the next
# rising edge, so switching its capacitors kicks nothing.
READ_AFTER = 5e-9
CAL_SETTLE = 1
CAL_DECISIONS = 1
# CAL takes the first code that reads early, so the turn lies up to one trim step below the
# zero and the rest on the slow side of N f_ref: the search steps vctl down from N f_ref.
REST_HIGH_PPM = 0.0
REST_LOW_PPM = -700.0
REST_STEP_PPM = 100.0
REST_AFTER_TURN = 1
FORCE_OHMS = 10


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


def dly_bits(code):
    if not 0 <= int(code) <= 127:
        raise ValueError(f"dly code {code!r} lies outside 0 to 127")
    return [(int(code) >> k) & 1 for k in range(7)]


# deck

def ring_copies(ring_text):
    """The ring's V-to-I and injected stage lines, with s0's outputs renamed, for the behavioural ring.

    The copies keep the ring's own nets and parameters, so that vctl, inj_p and inj_n see
    the ring's loads."""
    lines = spice.logical_lines(ring_text)
    body, defaults, inside = [], {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "ring":
            inside = True
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0].lower() in ("xv", "xs0"):
            body.append(words)
    if sorted(words[0].lower() for words in body) != ["xs0", "xv"]:
        raise spice.SimulationError("the ring subcircuit has no XV and XS0 instances to copy")
    rename = {"s0p": "stage_p", "s0n": "stage_n"}
    out = []
    for words in body:
        copied = [f"xcopy_{words[0][1:].lower()}"]
        for word in words[1:]:
            word = rename.get(word.lower(), word)
            copied.append(re.sub(r"\{(\w+)\}", lambda match: defaults.get(match.group(1), match.group(0)), word))
        out.append(" ".join(copied))
    return "\n".join(out)


def print_cpu(cpu, total=True):
    """One line for each part's CPU seconds, then their sum."""
    for name, seconds in cpu.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    if total:
        print(f"cpu_s = {sum(cpu.values()):.1f}")


def buffer_tails(phbuf_text):
    """What the bias line sees of a phase buffer: its hv tails, copied with their drains on vcc,
    so that each draws its current from vcc as in the buffer.

    The behavioural ring drives each node through 50 ohm, so the buffer's followers and
    pre-amplifier move nothing in the settling deck; with the followers in it, the deck's
    operating point at fast failed in every gmin and source stepping
    (doc/failures/loop-settle-buffer-operating-point.rst), and the pre-amplifier's npn13G2
    pairs were most of the deck's cost."""
    body, inside = [], False
    for line in spice.logical_lines(phbuf_text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "phbuf":
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "xX":
            plain = [word for word in words if "=" not in word]
            if plain[-1].lower().startswith("sg13_hv"):
                body.append([words[0], "vcc"] + words[2:])
    if not body:
        raise spice.SimulationError("the phase buffer has no hv tail to copy")
    return "\n".join(" ".join(words) for words in body)


def models_text(setup):
    """The behavioural ring and dividers, filled in with the corner's figures."""
    vdd, vcc = setup["vdd"], setup["vcc"]
    values = {
        "ring_model": setup["model"], "injected": ring_copies((spice.ROOT / "blocks" / "ring.spice").read_text()),
        "buffer_tails": buffer_tails((spice.ROOT / "blocks" / "phbuf.spice").read_text()),
        "vcc": f"{vcc:g}", "vdd": f"{vdd:g}", "div_common": f"{vcc - DIV_COMMON_DROP:.4f}",
        "div_amplitude": f"{DIV_AMPLITUDE:.4f}", "cmos_low": f"{0.4 * vdd:.4f}", "cmos_high": f"{0.6 * vdd:.4f}",
    }
    return Template(MODELS.read_text()).substitute(values)


# vectors that every settling-deck run writes, and the names the analysis reads them by
VECTORS = {
    "v(xdut.s0p)": "v(s0p)", "v(xdut.s0n)": "v(s0n)", "v(xdut.s2p)": "v(s2p)", "v(xdut.s2n)": "v(s2n)",
    "v(xdut.inj_p)": "v(inj_p)", "v(xdut.samp_clk)": "v(samp_clk)", "v(vctl)": "v(vctl)",
    "v(xdut.vc1)": "v(vc1)", "v(early)": "v(early)", "v(late)": "v(late)", "v(early_level)": "v(early_level)",
    "v(polarity)": "v(polarity)", "v(xdut.xring.xmodel.phase)": "v(xmodel.phase)",
    "v(xdut.xring.xmodel.inside)": "v(xmodel.inside)",
}
VECTORS.update({f"v(xdut.s{k}{side})": f"v(s{k}{side})" for k in (1, 3) for side in "pn"})


def renamed(table):
    missing = [name for name in VECTORS if name not in table]
    if missing:
        raise spice.SimulationError(f"the settling deck wrote no {', '.join(missing)}")
    return dict({"time": table["time"]}, **{short: table[name] for name, short in VECTORS.items()})


def initial_phase(setup, vctl, phase_start):
    """.ic terms of the behavioural ring that put s0's phase at phase_start at the first pulse centre."""
    centre = FIRST_EDGE + EDGE / 2 + setup["pulse_delay"]
    drift = (free_frequency(setup["curve"], vctl) - setup["target"]) * centre
    angle = 2 * math.pi * (phase_start - setup["target"] * centre - drift)
    x, y = math.cos(angle), math.sin(angle)
    name = "xdut.xring.xmodel"
    return f"v({name}.xs)={x:.6f} v({name}.ys)={y:.6f} v({name}.hx)={x:.6f} v({name}.hy)={y:.6f}"


def deck_text(setup, vctl, vc1, phase_start, cycles, dly, tracking=True, forced=None):
    """The top-level deck on the behavioural ring and dividers, for `cycles` reference cycles.

    tracking False holds trk_en and buf_en low, as in CAL; forced gives vctl a source of that value
    through FORCE_OHMS. The deck ends with its .save line and no control block."""
    text = TOP_DECK.read_text()
    text = re.sub(r"^vref .*$", reference_pwl(setup["vdd"], FIRST_EDGE, cycles + 1), text, flags=re.MULTILINE)
    text = re.sub(r"^\.include top\.spice$", lambda _: ".include top.spice\n" + models_text(setup), text,
                  count=1, flags=re.MULTILINE)
    text = re.sub(r"^\.ic .*$", f".ic v(vctl)={vctl:.6f} v(xdut.vc1)={vc1:.6f} "
                  + initial_phase(setup, vctl, phase_start), text, flags=re.MULTILINE)
    held_low = [] if tracking else ["rtrk high trk_en 1k", "rbuf high buf_en 1k"]
    for line in held_low:
        text, count = re.subn(rf"^{line}$", line.replace(" high ", " 0 "), text, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError(f"the top deck has no single '{line}' line to hold low")
    if forced is not None:
        text += f"\n* vctl held for CAL and the rest search\nvforce force 0 dc {forced:.6f}\nrforce force vctl {FORCE_OHMS}\n"
    # The behavioural ring's solver: KLU leaves its operating point singular in gmin stepping.
    # Gear integration: under trapezoidal the slow corner's settling run stopped with
    # "timestep too small" in the injected stage's copy (doc/failures/loop-settle-timestep-slow.rst)
    text = re.sub(r"^\.option noopiter klu$", ".option noopiter method=gear", text, flags=re.MULTILINE)
    text = re.sub(r"^\.save .*?(?=^\.csparam)", ".save " + " ".join(VECTORS) + "\n", text,
                  flags=re.MULTILINE | re.DOTALL)
    text = re.sub(r"^\.control.*?^\.endc\n", "", text, flags=re.MULTILINE | re.DOTALL)
    params = band_bits(setup["band"])
    params.update(bpw1=(setup["pw"] >> 1) & 1, bpw0=setup["pw"] & 1, dly=int(dly), bsel34=setup["sel34"],
                  tstep=f"{tstep(setup):.4g}", tstop=f"{stop_time(cycles):.6g}")
    return spice.set_params(text, params)


def tstep(setup):
    # 8.33 ps at 2.4 GHz, 50 points a ring period. Under trapezoidal integration the slow
    # corner's settling run stopped on its timestep at this step and at 6.25 ps; under gear it
    # runs, and 6.25 ps cost a quarter more CPU (doc/failures/loop-settle-timestep-slow.rst)
    return 1 / (50 * setup["target"])


def stop_time(cycles):
    return FIRST_EDGE + (cycles + 0.5) / F_REF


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


def vc1_steps(t, vc1, t_pulse):
    """vc1's change over each reference cycle that starts at a pulse; the last pulse starts none."""
    t_pulse = np.asarray(t_pulse, dtype=float)
    values = np.interp(t_pulse, t, vc1)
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


def phase_frequency_error(t, data, t_pulse, n):
    """(worst mean frequency error in ppm over the pulses' span, rising crossings a cycle) of the ring's eight phases.

    Phase k is stage k mod 4's differential output, inverted for k >= 4; its mean frequency
    is its count of rising crossings over the span, interpolated between crossings, against
    n a reference cycle."""
    cycles = t_pulse.size - 1
    worst, counts = 0.0, {}
    for k in range(8):
        stage = data[f"v(s{k % 4}p)"] - data[f"v(s{k % 4}n)"]
        edges = measure.crossings(t, stage if k < 4 else -stage, 0.0, "rise")
        if edges.size < 2 or t_pulse[0] < edges[0] or t_pulse[-1] > edges[-1]:
            raise ValueError(f"phase {k}'s rising crossings do not cover the locked cycles")
        index = np.arange(edges.size, dtype=float)
        made = np.interp(t_pulse[-1], edges, index) - np.interp(t_pulse[0], edges, index)
        worst = max(worst, abs(made / (n * cycles) - 1) * 1e6)
        counts[f"phase{k}"] = judge.cycle_counts(edges, t_pulse)
    return worst, counts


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
    longer than a run, so the crossing is looked for over the whole run, not at its end.
    Within one step counts, as a step can carry the error over the rest point between two
    pulses. A step that moved away from the rest point (reversed tracking) counts as none."""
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


def analyse_settle(data, curve, n, rest, vdd, window, ignored, judged=SETTLE_JUDGED, verdict=None, target=None):
    """Lock, decisions, vc1's steps and free-running error over the first `verdict` reference cycles.

    Errors are taken against rest, the ring's frequency at the rest point, and the end against
    target (N f_ref, rest when not given). Decisions are counted after the first `ignored`
    cycles. figures["reasons"] lists, for a run that is not locked, each test it failed."""
    t = data["time"]
    s0 = data["v(s0p)"] - data["v(s0n)"]
    s2 = data["v(s2p)"] - data["v(s2n)"]
    every_pulse = pulse_centres(t, data["v(inj_p)"], vdd)
    t_pulse = every_pulse
    if verdict is not None:
        if every_pulse.size < verdict + 1:
            raise ValueError(f"{every_pulse.size} pulses, {verdict + 1} needed for the verdict")
        t_pulse = every_pulse[:verdict + 1]
    if t_pulse.size <= ignored + 1:
        raise ValueError(f"{t_pulse.size} pulses, more than the {ignored} ignored cycles and one more needed")
    target = rest if target is None else target
    lock = judge.loop_lock(t, s2, t_pulse, n, F_REF, judged)
    decided = decisions(t, data["v(early)"], data["v(late)"], every_pulse, vdd)[:t_pulse.size]
    model_phase, inside = window_marks(t, data, t_pulse)

    vctl, vc1 = data["v(vctl)"], data["v(vc1)"]
    last = (t >= t_pulse[-2]) & (t <= t_pulse[-1])
    start_ppm = error_ppm(curve, vctl[0], rest)
    end_ppm = error_ppm(curve, float(np.mean(vctl[last])), rest)
    vc1_end_ppm = error_ppm(curve, float(np.mean(vc1[last])), rest)
    end_target_ppm = error_ppm(curve, float(np.mean(vc1[last])), target)

    # Each pump packet moves vctl at once and vc1 only as it settles on C1 over some cycles,
    # so the crossing and the step are read on vc1, which holds what tracking has summed.
    errors = error_ppm(curve, np.interp(t_pulse, t, vc1), rest)
    step_ppm = tracking_step(errors, decided)
    crossed = crossed_rest(errors, step_ppm)

    steps = vc1_steps(t, vc1, t_pulse)
    counted = decided[ignored:]
    agreeing, made = pump_agreement(steps[ignored:], counted[:steps.size - ignored])
    counted_early = int(np.count_nonzero(counted == 1))
    counted_late = int(np.count_nonzero(counted == -1))
    both = counted_early > 0 and counted_late > 0
    pump_ok = made > 0 and agreeing >= VC1_AGREEMENT * made

    reasons = []
    if not lock["locked"]:
        reasons.append(f"the phase has not settled over the last {judged} cycles (excursion "
                       f"{lock['excursion_ps']:.2f} ps, drift {lock['drift_ps']:.2f} ps, worst cycle mean "
                       f"{lock['worst_mean_ppm']:+.1f} ppm)")
    if not pump_ok:
        reasons.append(f"vc1 moved with {agreeing} of the {made} counted decisions, fewer than "
                       f"{100 * VC1_AGREEMENT:.0f}%: vc1 moved against the decisions")
    nearest_ppm = float(errors[np.argmin(np.sign(errors[0]) * errors)])
    if not crossed:
        reasons.append(f"vc1's free-running error went from {errors[0]:+.1f} ppm no nearer the rest point than "
                       f"{nearest_ppm:+.1f} ppm, short of it by more than one tracking step ({step_ppm:.1f} ppm)")
    if abs(end_target_ppm) > END_LIMIT_PPM:
        reasons.append(f"the free-running error ends {end_target_ppm:+.1f} ppm from N f_ref, beyond "
                       f"{END_LIMIT_PPM:.0f} ppm")
    if not both:
        reasons.append(f"after the first {ignored} cycles the decisions read {counted_early} early and "
                       f"{counted_late} late")
    outside = outside_reason(model_phase, inside, window)
    if outside:
        reasons.append(outside)

    phase = np.mod(judge.pulse_phase(t, s0, t_pulse), 1.0)
    clock = measure.crossings(t, data["v(samp_clk)"], vdd / 2, "rise")
    clock = clock[(clock > t_pulse[-judged - 1]) & (clock < t_pulse[-1])]
    at_clock = np.mod(judge.pulse_phase(t, s0, clock), 1.0) if clock.size else np.array([np.nan])
    nearest, distance = stage_at(float(at_clock[-1]))

    # a right decision says early while the ring runs fast
    fast = np.sign(error_ppm(curve, np.interp(t_pulse, t, vctl), rest))
    return {
        "locked": int(not reasons),
        "phase_settled": int(lock["locked"]),
        "crossed_rest": int(crossed),
        "both_signs": int(both),
        "vc1_agreeing": agreeing,
        "vc1_counted": made,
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
        "vc1_step_uv": float(np.median(np.abs(steps[decided[:steps.size] != 0])) * 1e6) if np.any(decided[:steps.size]) else float("nan"),
        "vc1_nearest_ppm": nearest_ppm,
        "start_ppm": start_ppm,
        "end_ppm": end_ppm,
        "vc1_end_ppm": vc1_end_ppm,
        "end_target_ppm": end_target_ppm,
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
        "pulse_delay_s": float(t_pulse[0] - FIRST_EDGE - EDGE / 2),
        "cycles": int(t_pulse.size - 1),
        "reasons": reasons,
    }


def analyse_locked(data, n, vdd, verdict, cycles=LOCKED_CYCLES):
    """The locked cycles after the verdict: phase lock on s2, the ring's eight phases and their mean frequency error."""
    t = data["time"]
    t_pulse = pulse_centres(t, data["v(inj_p)"], vdd)
    if t_pulse.size < verdict + cycles + 1:
        raise ValueError(f"{t_pulse.size} pulses, {verdict + cycles + 1} needed for {cycles} locked cycles")
    span = t_pulse[verdict:verdict + cycles + 1]
    s2 = data["v(s2p)"] - data["v(s2n)"]
    lock = judge.loop_lock(t, s2, span, n, F_REF, cycles)
    worst, counts = phase_frequency_error(t, data, span, n)
    every = all(np.all(c == n) for c in counts.values())
    return {"locked": int(lock["locked"] and every), "phase_locked": int(lock["locked"]), "every_edge": int(every),
            "freq_err_ppm": worst, "excursion_ps": lock["excursion_ps"], "slope_ppm": lock["slope_ppm"],
            "cycles": cycles}


def run_settle(folder, setup, vctl, phase_start, ignored, corner=None, on_verdict=None, locked_cycles=None):
    """The settling run and its locked cycles (LOCKED_CYCLES unless given); (figures, locked figures, CPU seconds).

    The run is one session: at the verdict its vectors so far are judged, and on_verdict, when
    given, is called with the figures (the loop bench starts its transistor run there) while
    the session goes on through the locked cycles. With no locked cycles it ends at the
    verdict and the locked figures are None."""
    locked_cycles = LOCKED_CYCLES if locked_cycles is None else locked_cycles
    cycles = SETTLE_CYCLES + locked_cycles
    text = deck_text(setup, vctl, vctl, phase_start, cycles, setup["dly"])
    folder = Path(folder)
    before = cpu_seconds()
    with spice.Session(text, folder, corner=corner, name="loop_settle", tstep=tstep(setup), tstop=stop_time(cycles),
                       drop=REPLACED) as session:
        # the verdict's last pulse and its decision lie 1.5 ns past its reference edge
        session.advance(FIRST_EDGE + SETTLE_CYCLES / F_REF + 3e-9)
        session.command("set wr_singlescale", "set wr_vecnames", "wrdata loop_verdict.txt " + " ".join(VECTORS))
        data = renamed(spice.read_table(folder / "loop_verdict.txt"))
        figures = analyse_settle(data, setup["curve"], setup["n"], setup["rest"], setup["vdd"], setup["window"],
                                 ignored, verdict=SETTLE_CYCLES, target=setup["target"])
        figures["model_pulse_centre_error_ps"] = (figures["pulse_delay_s"] - setup["pulse_delay"]) * 1e12
        if on_verdict is not None:
            on_verdict(dict(figures))
        if locked_cycles:
            session.finish("loop_settle.txt", list(VECTORS))
    cpu = cpu_seconds() - before
    if not locked_cycles:
        return figures, None, cpu
    locked = analyse_locked(renamed(spice.read_table(folder / "loop_settle.txt")), setup["n"], setup["vdd"],
                            SETTLE_CYCLES, cycles=locked_cycles)
    return figures, locked, cpu


# CAL and the rest search

def reading_times(cycles):
    return FIRST_EDGE + np.arange(cycles) / F_REF + READ_AFTER


def session_io(session, vdd, times):
    """(read, set_code) on a session: read(k) gives the held decision and the polarity's state at
    the reading of cycle k, set_code(code) drives the dly lines."""
    def read(k):
        session.advance(times[k])
        early = session.value("v(early_level)") > vdd / 2
        timed = (session.value("v(polarity)") > vdd / 2) == bool(calibration.POLARITY_TIMED)
        return early, timed

    def set_code(code):
        for bit, value in enumerate(dly_bits(code)):
            session.alter(f"vd{bit}", value * vdd)

    return read, set_code


def run_search(search, read, set_code, first, last, readings):
    """CAL's search with one reading a cycle from cycle `first`; the cycle of its last reading."""
    k = first - 1
    while search.end is None:
        k += 1
        if k >= last:
            raise spice.SimulationError(f"CAL's search took more than {last - first} readings")
        code = search.code
        early, timed = read(k)
        readings.append({"cycle": k, "code": code, "early": int(early), "timed": int(timed), "kind": "cal"})
        following = search.tell(int(early), int(timed))
        if following is not None and following != code:
            set_code(following)
    return k


def search_readings(search):
    """Readings that CAL's search can take at most, with its restart."""
    steps = calibration.DLY_TOP // calibration.CAL_COARSE_STEP + 2
    steps += math.ceil(math.log2(calibration.CAL_COARSE_STEP)) + 1
    return (calibration.CAL_RESTARTS + 1) * steps * max(search.decisions.values())


def cal_and_rest(folder, setup, phase_start, corner=None, search=None):
    """CAL's search, then the rest search, in one session of the settling deck with the pump off.

    The ring runs free at N f_ref with vctl held: after CAL_SETTLE cycles each reference cycle
    gives one reading (the held decision and the polarity) at the code set in the cycle before,
    and the search moves the code. Then vctl steps by REST_STEP_PPM a cycle down from N f_ref
    until the decisions turn from early to late. Returns the search, the readings and the table."""
    search = search or calibration.Search(coarse=CAL_DECISIONS, bisection=CAL_DECISIONS, check=CAL_DECISIONS)
    curve, target = setup["curve"], setup["target"]
    held = vctl_for(curve, target)
    cal_cycles = CAL_SETTLE + search_readings(search)
    rest_cycles = int((REST_HIGH_PPM - REST_LOW_PPM) / REST_STEP_PPM) + REST_AFTER_TURN + 2
    cycles = cal_cycles + rest_cycles
    text = deck_text(setup, held, held, phase_start, cycles, search.code, tracking=False, forced=held)
    times = reading_times(cycles)
    readings = []
    before = cpu_seconds()
    with spice.Session(text, folder, corner=corner, name="loop_cal", tstep=tstep(setup), tstop=stop_time(cycles),
                       drop=REPLACED) as session:
        read, set_code = session_io(session, setup["vdd"], times)
        k = run_search(search, read, set_code, CAL_SETTLE, cal_cycles, readings)
        if search.end != calibration.FOUND:
            session.close()
            return search, readings, None
        if readings[-1]["code"] != search.final:
            raise spice.SimulationError(f"CAL's search ended on code {search.final} after reading code "
                                        f"{readings[-1]['code']}")

        # rest search: the pump stays off and vctl steps down until the decisions turn late
        # CAL's final check was read at N f_ref, so it is the search's first reading.
        readings.append(dict(readings[-1], kind="rest", ppm=0.0))
        ppm = -REST_STEP_PPM
        session.alter("vforce", vctl_for(curve, target * (1 + ppm * 1e-6)))
        turned_at = None
        for j in range(k + 1, cycles):
            early, timed = read(j)
            readings.append({"cycle": j, "code": search.final, "early": int(early), "timed": int(timed),
                             "kind": "rest", "ppm": ppm})
            previous = [r for r in readings if r["kind"] == "rest"][-2:]
            if turned_at is None and previous[0]["early"] and not previous[1]["early"]:
                turned_at = j
            if turned_at is not None and j >= turned_at + REST_AFTER_TURN:
                break
            if ppm - REST_STEP_PPM < REST_LOW_PPM - 1e-9:
                break
            ppm -= REST_STEP_PPM
            session.alter("vforce", vctl_for(curve, target * (1 + ppm * 1e-6)))
        session.advance(times[min(j + 1, cycles - 1)] - READ_AFTER + 1e-9)
        session.command("set wr_singlescale", "set wr_vecnames", "wrdata loop_cal.txt " + " ".join(VECTORS))
    cpu = cpu_seconds() - before
    table = renamed(spice.read_table(Path(folder) / "loop_cal.txt"))
    table["cpu_s"] = cpu
    return search, readings, table


def find_rest(data, readings, correction, n, vdd, window):
    """Phase at the pulse where the rest search's decisions turn from early to late, and the offset it needs.

    The readings are the session's. A decision depends on the ring's phase alone, so the
    turn lies between the phases of its two readings, as the behavioural ring holds them (its
    correction table is indexed by the same phase); the offset whose fixed point sits there is
    the rest point. None when the search shows no single such turn; a pulse outside the kicks
    window fails."""
    rest = [r for r in readings if r["kind"] == "rest"]
    if len(rest) < 2:
        return None
    if any(not r["timed"] for r in rest):
        raise spice.SimulationError("rest search: the polarity left the timed state")
    t = data["time"]
    t_pulse = pulse_centres(t, data["v(inj_p)"], vdd)
    model_phase, inside = window_marks(t, data, t_pulse)
    cycles = [r["cycle"] for r in rest]
    if cycles[-1] >= t_pulse.size:
        raise spice.SimulationError("rest search: the table ends before its last reading")
    outside = outside_reason(model_phase[cycles], inside[cycles], window)
    if outside:
        raise spice.SimulationError(f"rest search: {outside}")
    turns = [k for k in range(len(rest) - 1) if rest[k]["early"] and not rest[k + 1]["early"]]
    if len(turns) != 1 or any(r["early"] for r in rest[turns[0] + 1:]):
        return None
    k = turns[0]
    # samp_clk comes just ahead of its cycle's pulse, so a reading goes with that pulse's phase
    before, after = model_phase[cycles[k]], model_phase[cycles[k + 1]]
    phi = float(np.angle(np.exp(2j * np.pi * before) + np.exp(2j * np.pi * after)) / (2 * np.pi) % 1.0)
    if not in_window(phi, window):
        raise spice.SimulationError(f"rest search: the turn at {360 * phi:.2f} degrees lies outside the kicks window")
    delta = cycle_map.offset_for(float(correction(phi)), n)
    return {"phase": phi, "delta": delta, "ppm_between": (rest[k]["ppm"], rest[k + 1]["ppm"]),
            "step_deg": 360 * float(abs((after - before + 0.5) % 1.0 - 0.5))}
