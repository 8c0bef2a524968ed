"""The loop at one corner as two runs: settling on a behavioural ring, then ten reference cycles on transistors."""

import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

from benches import band as band_bench
from benches import judge, kicks, measure, refbuf, spice
from model import cycle_map, startup
from model.correction import Correction

HERE = Path(__file__).resolve().parent
TUNE_DECK = HERE / "loop_tune.sp"
SETTLE_DECK = HERE / "loop_settle.sp"
TRANSISTOR_DECK = HERE / "loop.sp"
RING_MODEL = HERE / "ring_model.spice"

F_REF = 150e6
MODES = {"2g4": {"n": 16, "sel34": 1}, "1g8": {"n": 12, "sel34": 0}}

TUNE_OFFSETS = (-0.04, 0.0, 0.04)
VCTL_RANGE = (0.3, 0.9)
# gain for the first vctl estimate when the band and vctl are given by hand
K_RING_GUESS = 700e6
TUNE_SETTLE = 1.5e-9
TUNE_CYCLES = 8

SETTLE_CYCLES = 30
# rest point search: cycles to settle, then a ramp of the free-running offset
REST_SETTLE = 4
REST_CYCLES = 16
REST_SPAN_PPM = 800.0
SETTLE_JUDGED = 20
SETTLE_OFFSET_PPM = 120.0
SETTLE_PHASE_ERROR = 0.2
FIRST_EDGE = 2e-9
EDGE = 100e-12

TRANSISTOR_CYCLES = 10
STEP_AFTER = 3
STEP_DEGREES = 10.0
SIGN_MIN_PPM = 20.0
TRANSISTOR_FIRST_EDGE = 4e-9
# the probe run for the ring's start: its end, and the start-up left out of it
PROBE_STOP = 3.5e-9
PROBE_SETTLE = 1.5e-9

PHASES = tuple(f"ph{k}" for k in range(8))


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# tuning

def tune_text(band, points, step, stop):
    lines = []
    vectors = " ".join(f"v(s{k}{side})" for k in range(4) for side in "pn")
    for k, vctl in enumerate(points):
        lines += [f"alter vctl dc={vctl:.5f}", "run", f"wrdata tune_{k}.dat {vectors}"]
    text = TUNE_DECK.read_text().replace("* TUNE_POINTS", "\n".join(lines))
    return spice.set_params(text, {"band": band, "step": f"{step:.4g}", "stop": f"{stop:.4g}"})


def waveform(table, settle=TUNE_SETTLE):
    """Frequency, stage offsets, levels and slope of one free-running tuning run."""
    t = table["time"]
    kept = t >= settle
    s0 = (table["v(s0p)"] - table["v(s0n)"])
    edges = measure.crossings(t[kept], s0[kept], 0.0, "rise")
    if edges.size < 4:
        raise spice.SimulationError(f"s0 has {edges.size} rising crossings after start-up: the ring does not run")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    offsets = []
    for k in range(4):
        stage = table[f"v(s{k}p)"] - table[f"v(s{k}n)"]
        rises = measure.crossings(t[kept], stage[kept], 0.0, "rise")
        lag = np.mod((rises - edges[0]) * frequency - k / 8 + 0.5, 1.0) - 0.5 + k / 8
        offsets.append(float(np.median(lag)))
    slope = np.interp(edges, t, np.gradient(s0, t))
    single = table["v(s0p)"][kept]
    return {
        "f": float(frequency),
        "offsets": offsets,
        "common": float(np.mean(single)),
        "swing": float(np.ptp(s0[kept]) / 2),
        "slope": float(np.mean(slope)),
    }


def fit_curve(points, frequencies):
    """f(v) = f0 + k1 (v - v0) + k2 (v - v0)^2 through the tuning points, v0 the middle one."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.size < 3 or points.size != frequencies.size:
        raise ValueError(f"{points.size} tuning points for {frequencies.size} frequencies, three or more needed")
    if np.any(np.diff(points) <= 0):
        raise ValueError("tuning points must rise")
    if np.any(np.diff(frequencies) <= 0):
        raise spice.SimulationError(f"the ring's frequency does not rise with vctl: {frequencies}")
    v0 = float(points[points.size // 2])
    k2, k1, f0 = np.polyfit(points - v0, frequencies, 2)
    return {"v0": v0, "f0": float(f0), "k1": float(k1), "k2": float(k2),
            "low": float(points[0]), "high": float(points[-1])}


def free_frequency(curve, vctl):
    x = np.asarray(vctl, dtype=float) - curve["v0"]
    return curve["f0"] + curve["k1"] * x + curve["k2"] * x * x


def vctl_for(curve, target):
    """vctl where the fitted curve gives target, inside the tuned span."""
    grid = np.linspace(curve["low"], curve["high"], 2001)
    f = free_frequency(curve, grid)
    if np.any(np.diff(f) <= 0):
        raise spice.SimulationError("the fitted tuning curve is not monotonic over the tuned span")
    if not f[0] <= target <= f[-1]:
        raise spice.SimulationError(
            f"{target:.6g} Hz lies outside the tuned span {f[0]:.6g} to {f[-1]:.6g} Hz")
    v = float(np.interp(target, f, grid))
    for _ in range(3):
        v -= (free_frequency(curve, v) - target) / (curve["k1"] + 2 * curve["k2"] * (v - curve["v0"]))
    return v


def error_ppm(curve, vctl, target):
    return (free_frequency(curve, vctl) / target - 1) * 1e6


def tune_points(corner, band, points, target, folder):
    stop = TUNE_SETTLE + (TUNE_CYCLES + 1) / (0.95 * target)
    spice.run(tune_text(band, points, 1 / (50 * 1.05 * target), stop), folder, corner=corner, name="loop_tune")
    return [waveform(spice.read_table(Path(folder) / f"tune_{k}.dat")) for k in range(len(points))]


def tune(corner, band, vctl, k_ring, target, folder):
    """Fitted f(vctl) near the target and the ring's waveform there.

    One point at the preset vctl first: the preset comes from a band table without the top's
    wire loads, so the target's vctl is estimated from it with the preset's gain, then
    tuned at three points around that estimate."""
    folder = Path(folder)
    first = tune_points(corner, band, [vctl], target, folder / "first")[0]
    estimate = vctl + (target - first["f"]) / k_ring
    points = [estimate + offset for offset in TUNE_OFFSETS]
    if points[0] < VCTL_RANGE[0] or points[-1] > VCTL_RANGE[1]:
        raise spice.SimulationError(
            f"band {band} runs at {first['f'] / 1e9:.4f} GHz at vctl {vctl:.4f} V: the target needs "
            f"about {estimate:.3f} V, outside {VCTL_RANGE[0]} to {VCTL_RANGE[1]} V")
    shapes = tune_points(corner, band, points, target, folder / "points")
    curve = fit_curve(points, [shape["f"] for shape in shapes])
    return curve, shapes[len(points) // 2], first


# pulse width code

def choose_pw(results, period):
    """The code whose pulse lies inside T/8 to T/4 and nearest its middle."""
    middle = 3 * period / 16
    inside = [code for code, figures in results.items() if refbuf.fits(figures, period)]
    if not inside:
        raise spice.SimulationError(f"no pw code gives a pulse inside {period / 8:.4g} to {period / 4:.4g} ps")
    return min(inside, key=lambda code: abs(results[code]["width_p_ps"] - middle))


# behavioural ring

def correction_table(phase, shift, points=144):
    """pwl pairs of c(phi) over -0.6 to 1.6 cycles, periodic, from the kicks scan."""
    order = np.argsort(phase)
    curve = Correction(np.asarray(phase)[order], np.asarray(shift)[order])
    grid = np.arange(-0.6, 1.6 + 0.5 / points, 1.0 / points)
    values = curve(grid)
    pairs = [f"{x:.6f}, {y:.6f}" for x, y in zip(grid, values)]
    lines = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return ",\n+ ".join(lines), curve


def shape_gain(shape):
    """tanh gain that gives the transistor ring's slope at the crossing for its swing."""
    ratio = shape["slope"] / (2 * math.pi * shape["f"] * shape["swing"])
    if ratio <= 1.0 + 1e-4:
        return 1e-2
    low, high = 1e-2, 20.0
    for _ in range(80):
        middle = (low + high) / 2
        if middle / math.tanh(middle) < ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def model_text(curve, shape, table, width, vdd, vcc, target, centre):
    """The behavioural ring's subcircuit; centre is the assumed instant of a pulse centre."""
    values = {
        "f_free": f"{curve['f0']:.9g}", "f_nominal": f"{target:.9g}", "k1": f"{curve['k1']:.9g}",
        "k2": f"{curve['k2']:.9g}", "v0": f"{curve['v0']:.6f}", "width": f"{width:.6g}", "vdd": f"{vdd:g}",
        "vcc": f"{vcc:g}", "phase_offset": f"{(target * centre) % 1.0:.6f}", "table": table,
        "common": f"{shape['common']:.5f}", "amplitude": f"{shape['swing'] / 2:.5f}",
        "gain": f"{shape_gain(shape):.5f}",
    }
    for k in (1, 2, 3):
        values[f"cos{k}"] = f"{math.cos(2 * math.pi * shape['offsets'][k]):.6f}"
        values[f"sin{k}"] = f"{math.sin(2 * math.pi * shape['offsets'][k]):.6f}"
    return Template(RING_MODEL.read_text()).substitute(values)


def injected_stage(ring_text):
    """The ring's V-to-I and injected stage s0, as the ring instantiates them, for the settling run.

    s0's outputs become stage_p and stage_n, so that the behavioural ring keeps s0, and the
    ring's own parameters take their defaults."""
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
    rename = {"s0p": "stage_p", "s0n": "stage_n", "gnd": "0"}
    out = []
    for words in body:
        copied = [f"xring_{words[0][1:].lower()}"]
        for word in words[1:]:
            word = rename.get(word.lower(), word)
            out_word = re.sub(r"\{(\w+)\}", lambda match: defaults.get(match.group(1), match.group(0)), word)
            copied.append(out_word)
        out.append(" ".join(copied))
    return "\n".join(out)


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


# settling run

def analyse_settle(data, curve, n, rest, vdd, judged=SETTLE_JUDGED):
    """Lock, decisions and free-running error; errors are taken against rest, the ring's frequency at the rest point."""
    t = data["time"]
    s0 = data["v(s0p)"] - data["v(s0n)"]
    s2 = data["v(s2p)"] - data["v(s2n)"]
    t_pulse = pulse_centres(t, data["v(inj_p)"], vdd)
    lock = judge.loop_lock(t, s2, t_pulse, n, F_REF, judged)
    decided = decisions(t, data["v(early)"], data["v(late)"], t_pulse, vdd)

    vctl = data["v(vctl)"]
    last = t >= t_pulse[-2]
    start_ppm = error_ppm(curve, vctl[0], rest)
    end_ppm = error_ppm(curve, float(np.mean(vctl[last])), rest)
    vc1_end_ppm = error_ppm(curve, float(np.mean(data["v(vc1)"][last])), rest)

    phase = np.mod(judge.pulse_phase(t, s0, t_pulse), 1.0)
    clock = measure.crossings(t, data["v(samp_clk)"], vdd / 2, "rise")
    clock = clock[clock > t_pulse[-judged - 1]]
    at_clock = np.mod(judge.pulse_phase(t, s0, clock), 1.0) if clock.size else np.array([np.nan])
    nearest, distance = stage_at(float(at_clock[-1]))
    s2_distance = (float(at_clock[-1]) - 0.25 + 0.25) % 0.5 - 0.25

    early = int(np.count_nonzero(decided == 1))
    late = int(np.count_nonzero(decided == -1))
    shrunk = abs(end_ppm) < abs(start_ppm)
    changes = sign_changes(decided)
    # a right decision says early while the ring runs fast
    fast = np.sign(error_ppm(curve, np.interp(t_pulse, t, vctl), rest))
    agree = int(np.count_nonzero((decided != 0) & (decided == fast)))
    return {
        "locked": int(lock["locked"] and shrunk and changes > 0),
        "phase_settled": int(lock["locked"]),
        "error_shrunk": int(shrunk),
        "sign_changes": changes,
        "early": early,
        "late": late,
        "decisions_agreeing": agree,
        "start_ppm": start_ppm,
        "end_ppm": end_ppm,
        "vc1_end_ppm": vc1_end_ppm,
        "vctl_start_v": float(vctl[0]),
        "vctl_end_v": float(np.mean(vctl[last])),
        "vc1_end_v": float(np.mean(data["v(vc1)"][last])),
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
    }


def run_settle(job):
    name, folder, text, curve, n, rest, vdd, assumed_delay = job
    before = cpu_seconds()
    spice.run(text, folder, name="loop_settle")
    cpu = cpu_seconds() - before
    figures = analyse_settle(spice.read_table(Path(folder) / "loop_settle.txt"), curve, n, rest, vdd)
    # the behavioural ring reads its phase at the pulse centre that the kicks scan measured
    figures["model_pulse_centre_error_ps"] = (figures["pulse_delay_s"] - assumed_delay) * 1e12
    return name, figures, cpu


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


def find_rest(data, correction, n, vdd):
    """Phase at the pulse where the ramp's decisions turn from late to early, and the offset it needs.

    None when the ramp shows no such turn."""
    t = data["time"]
    s0 = data["v(s0p)"] - data["v(s0n)"]
    t_pulse = pulse_centres(t, data["v(inj_p)"], vdd)
    decided = decisions(t, data["v(early)"], data["v(late)"], t_pulse, vdd)[REST_SETTLE:]
    phase = np.mod(judge.pulse_phase(t, s0, t_pulse), 1.0)[REST_SETTLE:]
    turns = [k for k in range(decided.size - 1) if decided[k] == -1 and decided[k + 1] == 1]
    if len(turns) != 1:
        return None
    k = turns[0]
    phi = float(np.angle(np.exp(2j * np.pi * phase[k]) + np.exp(2j * np.pi * phase[k + 1])) / (2 * np.pi) % 1.0)
    delta = cycle_map.offset_for(float(correction(phi)), n)
    return {"phase": phi, "delta": delta, "cycle": k, "step_deg": 360 * float(abs((phase[k + 1] - phase[k] + 0.5) % 1.0 - 0.5))}


# transistor run

def transistor_text(setup, vctl, vc1, first_edge, stop):
    """The whole transistor deck from vctl and vc1, its reference's first rising edge at first_edge."""
    target, vdd = setup["target"], setup["vdd"]
    step = STEP_DEGREES / 360 / target
    text = TRANSISTOR_DECK.read_text()
    pwl = reference_pwl(vdd, first_edge, TRANSISTOR_CYCLES + 1, STEP_AFTER, step)
    text = re.sub(r"^vref .*$", pwl, text, flags=re.MULTILINE)
    text = re.sub(r"^\.ic .*$", f".ic v(vctl)={vctl:.6f} v(xdut.vc1)={vc1:.6f}", text, flags=re.MULTILINE)
    params = band_bits(setup["band"])
    params.update(bpw1=(setup["pw"] >> 1) & 1, bpw0=setup["pw"] & 1, dly=setup["dly"], bsel34=MODES[setup["mode"]]["sel34"],
                  tstep=f"{1 / (50 * target):.4g}", tstop=f"{stop:.6g}")
    return spice.set_params(text, params)


def first_edge_for(data, setup, phase_start, earliest=TRANSISTOR_FIRST_EDGE):
    """First reference edge, at or after earliest, that puts the first pulse centre at phase_start.

    data is a probe run of the same deck that ends before any reference edge: the ring
    starts from the chip's operating point the same way in both runs."""
    t = data["time"]
    s2 = data["v(xdut.s2p)"] - data["v(xdut.s2n)"]
    kept = t >= PROBE_SETTLE
    edges = measure.crossings(t[kept], s2[kept], 0.0, "rise")
    if edges.size < 4:
        raise spice.SimulationError(f"the probe run's ring gives {edges.size} rising crossings on s2")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    # s0's phase at a pulse centre, extrapolated from s2's last crossing
    centre = earliest + EDGE / 2 + setup["pulse_delay"]
    phase = (centre - edges[-1]) * frequency + setup["s2_offset"]
    return earliest + ((phase_start - phase) % 1.0) / frequency


def cycles_between(edges, start, stop):
    index = np.arange(edges.size, dtype=float)
    if start < edges[0] or stop > edges[-1]:
        raise ValueError("the edges do not cover the judged cycles")
    return float(np.interp(stop, edges, index) - np.interp(start, edges, index))


def analyse_transistor(data, setup, correction):
    n, target, vdd = setup["n"], setup["target"], setup["vdd"]
    t = data["time"]
    s2 = data["v(xdut.s2p)"] - data["v(xdut.s2n)"]
    t_pulse = pulse_centres(t, data["v(xdut.inj_p)"], vdd)
    if t_pulse.size < TRANSISTOR_CYCLES + 1:
        raise ValueError(f"{t_pulse.size} pulses, {TRANSISTOR_CYCLES + 1} needed")
    t_pulse = t_pulse[:TRANSISTOR_CYCLES + 1]
    # counted in reference cycles whose bounds sit between the ring's edges, since s2's
    # crossing can fall within the reference step of a pulse
    ring = judge.cycle_counts(measure.crossings(t, s2, 0.0, "rise"), t_pulse)

    edges, counts, worst = {}, {}, 0.0
    for name in PHASES:
        edges[name] = measure.crossings(t, data[f"v({name})"], vdd / 2, "rise")
        counts[name] = judge.cycle_counts(edges[name], t_pulse)
        error = cycles_between(edges[name], t_pulse[0], t_pulse[-1]) / (n * TRANSISTOR_CYCLES) - 1
        worst = max(worst, abs(error) * 1e6)
    locked = bool(np.all(ring == n) and all(np.all(c == n) for c in counts.values()))

    supplies = [(data["i(vvcc)"], data["v(vcc)"]), (data["i(vvdd)"], data["v(vdd)"])]
    power = measure.mean_power(t, supplies, t_pulse[0], t_pulse[-1])

    # ring phase at each pulse centre from s2, which the pulse does not disturb
    phase = judge.pulse_phase(t, s2, t_pulse) - n * np.arange(t_pulse.size) + setup["s2_offset"]
    wrapped = np.mod(phase, 1.0)
    stable = [phi for phi, beta in zip(*correction.zeros()) if 0 < beta < 2]
    if not stable:
        raise ValueError("the correction curve has no stable zero")
    zero = min(stable, key=lambda phi: abs((wrapped[STEP_AFTER] - phi + 0.5) % 1.0 - 0.5))
    error = (wrapped - zero + 0.5) % 1.0 - 0.5

    # The right decision before the step follows the free-running error (early when the
    # ring runs fast), and in the cycle of the step the step's own lead. The sampler
    # compares the ring's phase with its turn, which in the transistor ring need not sit
    # on the kicks' zero, so every judged decision must also fit one turn: early at every
    # phase above it, late at every phase below. The first pulse, where the ring's start
    # may still settle, and small free-running errors are not judged.
    decided = decisions(t, data["v(early)"], data["v(late)"], t_pulse, vdd)[:TRANSISTOR_CYCLES]
    free_ppm = error_ppm(setup["curve"], float(np.mean(data["v(vctl)"])), setup["rest"])
    moved = 360 * (phase[:TRANSISTOR_CYCLES] - phase[STEP_AFTER])
    right = np.zeros(TRANSISTOR_CYCLES, dtype=int)
    if abs(free_ppm) >= SIGN_MIN_PPM:
        right[1:STEP_AFTER + 1] = np.sign(free_ppm)
    right[STEP_AFTER + 1] = int(np.sign(STEP_DEGREES))
    agree = int(np.count_nonzero((decided != 0) & (right != 0) & (decided == right)))
    disagree = int(np.count_nonzero((decided != 0) & (right != 0) & (decided != right)))
    judged = np.arange(TRANSISTOR_CYCLES) >= 1
    early_at = moved[judged & (decided == 1)]
    late_at = moved[judged & (decided == -1)]
    one_turn = bool(early_at.size and late_at.size and early_at.min() > late_at.max())

    step = STEP_DEGREES / 360
    response = phase[STEP_AFTER + 1:] - phase[STEP_AFTER]
    figures = {
        "locked": int(locked and agree > 0 and disagree == 0 and one_turn),
        "counts_locked": int(locked),
        "ring_cycles": ring,
        "edges": counts,
        "freq_err_ppm": worst,
        "power_mw": power * 1e3,
        "early": int(np.count_nonzero(decided == 1)),
        "late": int(np.count_nonzero(decided == -1)),
        "decisions_agreeing": agree,
        "decisions_disagreeing": disagree,
        "one_turn": int(one_turn),
        "turn_between_deg": (float(late_at.max()) if late_at.size else float("nan"),
                             float(early_at.min()) if early_at.size else float("nan")),
        "correction_sign_ok": int(agree > 0 and disagree == 0 and one_turn),
        "free_running_ppm": free_ppm,
        "phase_deg": 360 * wrapped,
        "phase_error_deg": 360 * error,
        "zero_deg": 360 * zero,
        "step_response_deg": 360 * response,
        "vctl_end_v": float(np.mean(data["v(vctl)"][t >= t_pulse[-2]])),
    }
    delta = n * F_REF / free_frequency(setup["curve"], float(np.mean(data["v(vctl)"]))) - 1
    predicted = cycle_map.step_response(correction, n, delta, step, response.size - 1)
    figures["model_step_response_deg"] = 360 * predicted
    figures["step_err_pct"] = float(np.max(np.abs(response - predicted)) / step * 100)
    return figures


def run_transistor(job):
    """A probe run for the ring's start, then the transistor run placed by it."""
    folder, probe, setup, end, phase, shift = job
    # the scan's arrays cross to the worker, since a Correction does not pickle
    _, correction = correction_table(phase, shift)
    before = cpu_seconds()
    spice.run(probe, Path(folder) / "probe", name="loop")
    first = first_edge_for(spice.read_table(Path(folder) / "probe" / "loop.txt"), setup, end["lock_phase_deg"] / 360)
    stop = first + (TRANSISTOR_CYCLES + 1) / F_REF + STEP_DEGREES / 360 / setup["target"]
    spice.run(transistor_text(setup, end["vctl_end_v"], end["vc1_end_v"], first, stop), folder, name="loop")
    cpu = cpu_seconds() - before
    return analyse_transistor(spice.read_table(Path(folder) / "loop.txt"), setup, correction), cpu


# bench

def printed(name, value):
    if isinstance(value, str):
        print(f"{name}: {value}")
    elif isinstance(value, dict):
        for key, item in value.items():
            printed(f"{name}_{key}", item)
    elif np.ndim(value):
        print(f"{name}: {' '.join(f'{v:.4g}' for v in np.asarray(value, dtype=float))}")
    else:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--mode", choices=sorted(MODES), default="2g4")
    parser.add_argument("--band", type=int, default=None, help="preset band; with --vctl, in place of the band search")
    parser.add_argument("--vctl", type=float, default=None, help="preset vctl")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    mode = MODES[args.mode]
    n = mode["n"]
    target = n * F_REF
    corner = args.corner
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"loop_{args.mode}.{corner}"))
    vdd = spice.corners()[corner]["vdd"]
    cpu = {}

    start = cpu_seconds()
    if args.band is None or args.vctl is None:
        preset = band_bench.preset(corner, target, folder / "preset")
    else:
        preset = {"band": args.band, "vctl": args.vctl, "k_ring_hz_per_v": K_RING_GUESS}
    cpu["preset"] = cpu_seconds() - start
    print(f"preset_band = {preset['band']}")
    print(f"preset_vctl_v = {preset['vctl']:.4f}")
    print(f"preset_k_ring_mhz_per_v = {preset['k_ring_hz_per_v'] / 1e6:.1f}")

    start = cpu_seconds()
    widths = refbuf.sweep(corner, folder / "refbuf")
    pw = choose_pw(widths, 1e12 / target)
    cpu["refbuf"] = cpu_seconds() - start
    print(f"pw_code = {pw}")
    print(f"pw_width_ps = {widths[pw]['width_p_ps']:.1f}")

    start = cpu_seconds()
    curve, shape, first = tune(corner, preset["band"], preset["vctl"], preset["k_ring_hz_per_v"], target, folder / "tune")
    cpu["tune"] = cpu_seconds() - start
    print(f"tune_f_preset_ghz = {first['f'] / 1e9:.6f}")
    print(f"tune_f_mid_ghz = {curve['f0'] / 1e9:.6f}")
    print(f"tune_k_ring_mhz_per_v = {curve['k1'] / 1e6:.1f}")
    print(f"tune_swing_v = {shape['swing']:.4f}")

    start = cpu_seconds()
    scan = kicks.scan(corner, preset["band"], preset["vctl"], pw, folder / "kicks", phases=72, workers=2)
    cpu["kicks"] = cpu_seconds() - start
    table, correction = correction_table(scan["phase"], scan["shift"])
    print(f"kicks_pulse_width_ps = {scan['pulse_width_s'] * 1e12:.1f}")
    print(f"kicks_c_max_deg = {360 * correction.c_max:.2f}")
    print(f"kicks_c_min_deg = {360 * correction.c_min:.2f}")
    for k, (phi, beta) in enumerate(zip(*correction.zeros())):
        print(f"kicks_zero_{k}_deg = {360 * phi:.1f}")
        print(f"kicks_beta_{k} = {beta:.3f}")

    # The tracking loop rests on the kicks' stable zero, where the pulse corrects nothing and
    # the ring runs free at N f_ref; the sampler's trim code is the logic's default entry.
    try:
        minus, plus = cycle_map.locking_range(correction, n)
    except ValueError as exc:
        raise spice.SimulationError(f"the kicks give no locking range: {exc}") from exc
    rest = target
    print(f"map_minus_pct = {100 * minus:.3f}")
    print(f"map_plus_pct = {100 * plus:.3f}")
    print(f"rest_vctl_v = {vctl_for(curve, rest):.5f}")
    print(f"dly_code = {startup.DLY_DEFAULT}")

    setup = {
        "mode": args.mode, "n": n, "target": target, "vdd": vdd, "band": preset["band"], "pw": pw,
        "curve": curve, "s2_offset": shape["offsets"][2], "rest": rest, "dly": startup.DLY_DEFAULT,
        "pulse_delay": scan["pulse_delay_s"] - EDGE / 2,
    }
    setup["model"] = model_text(curve, shape, table, scan["pulse_width_s"], vdd, spice.corners()[corner]["params"]["vcc"],
                                target, FIRST_EDGE + EDGE / 2 + setup["pulse_delay"])

    # rest point: where the sampler's decisions turn along a ramp of the free-running offset
    start = cpu_seconds()
    low = vctl_for(curve, target * (1 - REST_SPAN_PPM * 1e-6))
    found = cycle_map.fixed_point(target / free_frequency(curve, low) - 1, correction, n)
    spice.run(rest_text(setup, found[0] if found is not None else 0.0), folder / "rest", name="loop_settle")
    cpu["rest"] = cpu_seconds() - start
    turn = find_rest(spice.read_table(folder / "rest" / "loop_settle.txt"), correction, n, vdd)
    if turn is None:
        print(f"rest: no single turn from late to early decisions over +-{REST_SPAN_PPM:.0f} ppm, "
              "so the settling runs start around N f_ref")
        print("rest_found = 0")
    else:
        rest = setup["rest"] = target / (1 + turn["delta"])
        print("rest_found = 1")
        print(f"rest_phase_deg = {360 * turn['phase']:.2f}")
        print(f"rest_phase_step_deg = {turn['step_deg']:.3f}")
        print(f"rest_ppm = {(rest / target - 1) * 1e6:.1f}")

    jobs = []
    runs = [("fast", SETTLE_OFFSET_PPM, SETTLE_PHASE_ERROR), ("slow", -SETTLE_OFFSET_PPM, SETTLE_PHASE_ERROR)]
    if corner == "tt" and args.mode == "2g4":
        runs.append(("second_state", SETTLE_OFFSET_PPM, 0.5))
    for name, offset, error in runs:
        vctl = vctl_for(curve, rest * (1 + offset * 1e-6))
        delta = target / free_frequency(curve, vctl) - 1
        found = cycle_map.fixed_point(delta, correction, n)
        if found is None:
            raise spice.SimulationError(f"the kicks give no stable lock {offset:+.0f} ppm from the rest point")
        jobs.append((name, folder / f"settle_{name}", settle_text(setup, vctl, found[0] + error),
                     curve, n, rest, vdd, setup["pulse_delay"]))

    with ProcessPoolExecutor(max_workers=2) as pool:
        settled = {name: (figures, seconds) for name, figures, seconds in pool.map(run_settle, jobs[:2])}
        pending = [pool.submit(run_settle, job) for job in jobs[2:]]

        # the transistor run starts where the side that ended nearer the rest point ended
        start_from = min(settled, key=lambda name: abs(settled[name][0]["end_ppm"]))
        end = settled[start_from][0]
        setup["pulse_delay"] = end["pulse_delay_s"]
        probe = transistor_text(setup, end["vctl_end_v"], end["vc1_end_v"], 2 * TRANSISTOR_FIRST_EDGE, PROBE_STOP)
        transistor = pool.submit(run_transistor, (folder / "transistor", probe, setup, end, scan["phase"], scan["shift"]))
        for job in pending:
            name, figures, seconds = job.result()
            settled[name] = (figures, seconds)
        transistor_figures, transistor_cpu = transistor.result()

    for name, (figures, seconds) in settled.items():
        for key, value in figures.items():
            printed(f"settle_{name}_{key}", value)
        cpu[f"settle_{name}"] = seconds
    print(f"transistor_started_from: settle_{start_from}")
    for key, value in transistor_figures.items():
        printed(f"transistor_{key}", value)
    cpu["transistor"] = transistor_cpu

    settle_locked = all(figures["locked"] for figures, _ in settled.values())
    print(f"settle_locked = {int(settle_locked)}")
    print(f"locked = {int(settle_locked and transistor_figures['locked'])}")
    print(f"freq_err_ppm = {transistor_figures['freq_err_ppm']:.6g}")
    print(f"power_mw = {transistor_figures['power_mw']:.6g}")
    if "step_err_pct" in transistor_figures:
        print(f"step_err_pct = {transistor_figures['step_err_pct']:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, RuntimeError, ImportError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
