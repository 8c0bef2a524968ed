"""The loop's behavioural ring: tuning runs of the transistor ring and the subcircuit fitted to them."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

from benches import measure, refbuf, spice
from model.correction import Correction

HERE = Path(__file__).resolve().parent
TUNE_DECK = HERE / "loop_tune.sp"
RING_MODEL = HERE / "ring_model.spice"

TUNE_OFFSETS = (-0.04, 0.0, 0.04)
VCTL_RANGE = (0.3, 0.9)
TUNE_SETTLE = 1.5e-9
TUNE_CYCLES = 8
# span of the behavioural ring's tables, in cycles: its phase reads -0.5 to 1.5
TABLE_SPAN = (-0.6, 1.6)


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
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        shapes = list(pool.map(lambda k: tune_points(corner, band, [points[k]], target, folder / f"point{k}")[0],
                               range(len(points))))
    curve = fit_curve(points, [shape["f"] for shape in shapes])
    return curve, shapes[len(points) // 2], first


# pulse width code

def choose_pw(results, period):
    """The refbuf's code for this ring period (ps): the mode's default, which fails outside the window."""
    return refbuf.choose(results, period)


# behavioural ring

def table_text(grid, values):
    pairs = [f"{x:.6f}, {y:.6f}" for x, y in zip(grid, values)]
    lines = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return ",\n+ ".join(lines)


def correction_table(phase, shift, points=144):
    """pwl pairs of c(phi) over TABLE_SPAN, periodic, from the kicks scan, and the curve they sample."""
    order = np.argsort(phase)
    curve = Correction(np.asarray(phase)[order], np.asarray(shift)[order])
    grid = np.arange(TABLE_SPAN[0], TABLE_SPAN[1] + 0.5 / points, 1.0 / points)
    return table_text(grid, curve(grid)), curve


def window_table(window, edge=1e-4):
    """pwl pairs over TABLE_SPAN that read 1 inside the kicks window (low, high) and 0 outside, periodic.

    The ring model holds this next to its correction, so that a run shows where its pulses met
    only the coarse scan."""
    low, high = (float(bound) for bound in window)
    if not edge < high - low < 1 - 2 * edge:
        raise ValueError(f"a window from {low:.4g} to {high:.4g} cycles is empty or covers the whole cycle")
    points = []
    for k in range(math.floor(TABLE_SPAN[0] - high) - 1, math.ceil(TABLE_SPAN[1] - low) + 2):
        points += [(low + k - edge, 0.0), (low + k, 1.0), (high + k, 1.0), (high + k + edge, 0.0)]
    points = [(x, y) for x, y in points if TABLE_SPAN[0] < x < TABLE_SPAN[1]]
    ends = [(x, float((x - low) % 1.0 <= high - low)) for x in TABLE_SPAN]
    points = [ends[0]] + points + [ends[1]]
    return table_text(*zip(*points))


def placed_offsets(shape, taps, zero, frequency, stages=(1, 3)):
    """The shape's stage offsets with each of `stages` moved so that its crossing nearest the
    pulse centre falls where the kicks measured it at the zero, and the moves in seconds.

    The behavioural ring crosses stage k rising at phase offsets[k] and falling half a cycle
    later, the phase counted from s0's rising crossing; taps are kicks.tap_gains' figures."""
    offsets = list(shape["offsets"])
    moves = {}
    for k in stages:
        crossing = offsets[k] + (0.5 if taps[k]["edge"] == "fall" else 0.0)
        model = ((crossing - zero + 0.5) % 1.0 - 0.5) / frequency
        move = taps[k]["time_s"] - model
        if abs(move) * frequency > 0.1:
            raise spice.SimulationError(f"the kicks put s{k}'s crossing {move * 1e12:+.1f} ps from the behavioural "
                                        "ring's, over a tenth of a cycle: the two do not describe one ring")
        offsets[k] += move * frequency
        moves[k] = move
    return dict(shape, offsets=offsets), moves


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


def model_text(curve, shape, table, window, width, vdd, vcc, target, centre):
    """The behavioural ring's subcircuit; centre is the assumed instant of a pulse centre."""
    values = {
        "f_free": f"{curve['f0']:.9g}", "f_nominal": f"{target:.9g}", "k1": f"{curve['k1']:.9g}",
        "k2": f"{curve['k2']:.9g}", "v0": f"{curve['v0']:.6f}", "width": f"{width:.6g}", "vdd": f"{vdd:g}",
        "vcc": f"{vcc:g}", "phase_offset": f"{(target * centre) % 1.0:.6f}", "table": table,
        "inside": window_table(window), "common": f"{shape['common']:.5f}",
        "amplitude": f"{shape['swing'] / 2:.5f}", "gain": f"{shape_gain(shape):.5f}",
    }
    for k in (1, 2, 3):
        values[f"cos{k}"] = f"{math.cos(2 * math.pi * shape['offsets'][k]):.6f}"
        values[f"sin{k}"] = f"{math.sin(2 * math.pi * shape['offsets'][k]):.6f}"
    return Template(RING_MODEL.read_text()).substitute(values)
