"""Model bench: the block runs that the model needs at a corner, then its lock time."""

import argparse
import itertools
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import band as bands
from benches import kicks, measure, refbuf_idle, spice
from model import calibration, noise, startup
from model.checks import positive as _positive
from model.correction import Correction

CP_DECK = Path(__file__).with_name("model_cp.sp")
ISF_DECK = Path(__file__).with_name("model_isf.sp")
NOISE_DECK = Path(__file__).with_name("model_noise.sp")
SUPPLY_DECK = Path(__file__).with_name("model_supply.sp")
F_REF = kicks.F_REF
N = kicks.N
TARGET = kicks.TARGET
CODES = 2 ** bands.BITS
WORKERS = 2
PHASES = 36
HANDOVER_PHASES = 16
# The kicks on either side of the sampler's zero may lie at most this far apart, or beta
# is a long chord's slope. The 72-phase scans of the model bench at commit 24455c4 put them
# 1.7 degrees apart at tt and 4.3 at fast.
ZERO_BRACKET = 5 / 360
# the scan splits each stable zero's interval down to this, inside the limit above
ZERO_SPLIT = 2.5 / 360
ROUNDS = 3
NO_ANSWER = 3
SEQUENCE = ("BIAS", "BAND", "ACQ", "CAL", "TRACK")

# cp deck timing
# The first TRACK_SETTLE tracking pulses are left out while the cascode gates settle.
TRACK_FIRST = 20e-9
TRACK_PERIOD = 6.667e-9
TRACK_SETTLE = 4
TRACK_PULSES = 6
PROBE_HZ = 100e3
R1_AGREEMENT = 0.01

# ISF kicks and stage noise
ISF_KICKS = 24
ISF_CHARGE = 5e-15
ISF_WIDTH = 20e-12
ISF_SPACING = 7
ISF_FIRST = 5e-9
ISF_SETTLE = 2
ISF_FIT = 3
BIAS_POINTS = 16
NOISE_SWEEP = "dec 5 1k 10g"
STAGES = 4

# supply ripple: 20 mV peak at 1 MHz, from the static shift of a 20 mV step
SUPPLY_STEP = 0.02
SUPPLY_TONE = 1e6
SUPPLY_START = 2e-9
SUPPLY_CYCLES = 20


class NoAnswer(RuntimeError):
    """The simulations ran, but the model gives no answer."""


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def _trace(t, values):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.size < 2 or values.shape != t.shape:
        raise ValueError(f"a trace needs matching time and value series, got {t.shape} and {values.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise ValueError("the trace has non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, values


def window_charge(t, current, start, stop):
    """Integral of current from start to stop in C, the window's ends interpolated."""
    t, current = _trace(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the trace, {t[0]:.6g} to {t[-1]:.6g} s")
    inner = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inner], [stop]))
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def tracking_charges(t, current, first=TRACK_FIRST, period=TRACK_PERIOD, settle=TRACK_SETTLE,
                     pulses=TRACK_PULSES):
    """(up, dn) mean charge of one tracking pulse in C, from the current i(Vc1) into held vc1.

    Each pulse is integrated over its own reference cycle from half a nanosecond before it.
    An up pulse sources charge into vc1, which returns through the ammeter as a negative
    current, so both results are positive for a pump that works the right way round."""
    charges = {0: [], 1: []}
    for k in range(settle, settle + pulses):
        start = first + k * period - 0.5e-9
        charges[k % 2].append(window_charge(t, current, start, start + period))
    if not charges[0] or not charges[1]:
        raise ValueError("the window holds no up pulse or no dn pulse")
    up, dn = -float(np.mean(charges[0])), float(np.mean(charges[1]))
    if up <= 0 or dn <= 0:
        raise ValueError(f"tracking charges of {up:.4g} C up and {dn:.4g} C dn: a pulse pumps the wrong way")
    return up, dn


def pump_currents(figures):
    """(up, dn) acquisition currents in A from the cp deck's acq_up_a and acq_dn_a lines."""
    missing = [name for name in ("acq_up_a", "acq_dn_a") if name not in figures]
    if missing:
        raise ValueError(f"the cp deck printed no {', '.join(missing)}")
    up, dn = float(figures["acq_up_a"]), float(figures["acq_dn_a"])
    if not (np.isfinite(up) and np.isfinite(dn)) or up <= 0 or dn <= 0:
        raise ValueError(f"acquisition currents of {up:.4g} A up and {dn:.4g} A dn: a pump is off or reversed")
    return up, dn


def filter_from_admittance(frequency, ctl, c1):
    """(r1, c1, c2) in ohm and F from the complex admittance into vctl with vc1 held (ctl)
    and into vc1 with vctl held (c1), at one frequency."""
    omega = 2 * np.pi * _positive(frequency, "frequency")
    ctl, c1 = complex(ctl), complex(c1)
    if not all(np.isfinite([ctl.real, ctl.imag, c1.real, c1.imag])):
        raise ValueError("an admittance is not finite")
    if ctl.real <= 0 or c1.real <= 0 or abs(ctl.real - c1.real) > R1_AGREEMENT * max(ctl.real, c1.real):
        raise ValueError(f"the series conductances into vctl and vc1 differ: {ctl.real:.4g} and {c1.real:.4g} S")
    if ctl.imag <= 0 or c1.imag <= 0:
        raise ValueError("a node of the filter does not look capacitive")
    return 2 / (ctl.real + c1.real), c1.imag / omega, ctl.imag / omega


def filter_admittances(figures):
    """The two admittances from the cp deck's ctl_re, ctl_im, c1_re and c1_im lines."""
    names = ("ctl_re", "ctl_im", "c1_re", "c1_im")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the cp deck printed no {', '.join(missing)}")
    return complex(figures["ctl_re"], figures["ctl_im"]), complex(figures["c1_re"], figures["c1_im"])


def tracking_step_ppm(charge, c1, c2, k_ring, frequency):
    """Free-running step of one tracking pulse in ppm, once its charge has spread over C1 and C2."""
    charge, c1, c2 = _positive(charge, "charge"), _positive(c1, "c1"), _positive(c2, "c2")
    k_ring, frequency = _positive(k_ring, "k_ring"), _positive(frequency, "frequency")
    return charge / (c1 + c2) * k_ring / frequency * 1e6


def state_times_us(events, f_ref=F_REF):
    """Time in each state of the sequence, in us, from the model's (cycle, state) events."""
    if not events or events[0][1] != "BIAS":
        raise ValueError("the sequence does not start in BIAS")
    totals = {name: 0 for name in SEQUENCE}
    for (start, name), (stop, _) in zip(events, events[1:]):
        if stop < start:
            raise ValueError(f"events run backwards at cycle {stop}")
        totals[name] = totals.get(name, 0) + stop - start
    return {name: cycles / f_ref * 1e6 for name, cycles in totals.items()}


def one_restart_us(lock_time_us, search, f_ref=F_REF):
    """Lock time with one CAL restart: the missed attempt adds a whole search."""
    if search.end != calibration.FOUND or search.restarts:
        raise ValueError("a restart is added to a search that found its code at once")
    return lock_time_us + search.cycles / f_ref * 1e6


def worst_lock(results):
    """(hand-over phase, result) of the slowest lock; every run must have locked."""
    if not results:
        raise ValueError("no sequence runs")
    failed = sorted(phase for phase, result in results.items() if result.outcome != "LOCK")
    if failed:
        raise ValueError(f"the sequence does not lock at hand-over phase(s) {failed}")
    phase = max(results, key=lambda key: results[key].lock_time_us)
    return phase, results[phase]


def kick_centres(count=ISF_KICKS, spacing=ISF_SPACING, period=1 / TARGET, first=ISF_FIRST):
    """Kick instants about `spacing` periods apart, kick k at a golden-ratio phase k g mod 1 from the first."""
    k = np.arange(count)
    return first + (k * spacing + (k * kicks.GOLDEN) % 1.0) * period


def kick_source(centres, charge=ISF_CHARGE, width=ISF_WIDTH):
    """PWL sources of the kicks: a triangle of `width` at each centre, charge / 2 into s1p and out of s1n."""
    peak = _positive(charge, "charge") / _positive(width, "width")
    points = ["0 0"]
    for centre in np.asarray(centres, dtype=float):
        points += [f"{centre - width / 2:.9g} 0", f"{centre:.9g} {peak:.6g}", f"{centre + width / 2:.9g} 0"]
    text = " ".join(points)
    return f"ikick_p 0 s1p pwl({text})\nikick_n s1n 0 pwl({text})\n"


def isf_from_kicks(t, v, centres, charge=ISF_CHARGE):
    """(phase, isf) sorted by phase: ring cycles of advance per coulomb of q_p - q_n, counted on v.

    The stage is taken as antisymmetric, so a charge into s1n acts as the same charge out of s1p."""
    t, v = _trace(t, v)
    centres = np.asarray(centres, dtype=float)
    free = t < centres[0]
    _, periods = measure.periods(t[free], v[free])
    # the lines around each kick take the free-running period, so three crossings a side will do
    phase, shift = measure.kick_shifts(t, v, centres, period=float(np.mean(periods[-4:])),
                                       settle=ISF_SETTLE, fit=ISF_FIT)
    order = np.argsort(phase)
    return phase[order], shift[order] / _positive(charge, "charge")


def bias_points(t, v, signals, before, points=BIAS_POINTS):
    """(phases, values): the signals at `points` instants over the last whole cycle of v before `before`.

    Phases count from v's rising crossing, as the kicks' phases do."""
    t = np.asarray(t, dtype=float)
    kept = t < before
    edges = measure.crossings(t[kept], np.asarray(v, dtype=float)[kept])
    if edges.size < 2:
        raise ValueError("no whole ring cycle before the first kick")
    phases = np.arange(points) / points
    instants = edges[-2] + (edges[-1] - edges[-2]) * phases
    return phases, {name: np.interp(instants, t, _trace(t, values)[1]) for name, values in signals.items()}


def noise_split(f, spectrum, carrier=TARGET):
    """(white, slow): the density at the point nearest the carrier, and the excess over it at each f.

    A stage's noise current near the carrier folds onto the phase through the whole ISF, while
    the excess at low frequencies (flicker, and the bias lines' noise under their poles) moves
    the phase through the ISF's mean only."""
    f, spectrum = _trace(f, spectrum)
    if np.any(f <= 0) or np.any(spectrum <= 0):
        raise ValueError("a noise spectrum needs positive frequencies and densities")
    if not f[0] <= carrier <= f[-1]:
        raise ValueError(f"the spectrum covers {f[0]:g} to {f[-1]:g} Hz, not the carrier at {carrier:g} Hz")
    white = float(spectrum[np.argmin(np.abs(np.log(f / carrier)))])
    return white, np.clip(spectrum - white, 0.0, None)


def steering(inp, inn):
    """Sign of the switching tail's share in q_p - q_n at each bias point: the tail pulls on the output
    opposite the higher input."""
    sign = -np.sign(np.asarray(inp, dtype=float) - np.asarray(inn, dtype=float))
    if not np.all(np.isfinite(sign)):
        raise ValueError("a bias point has a non-finite input")
    return np.where(sign == 0, 1.0, sign)


def ring_spectrum(f, kick_phase, isf, bias_phase, white, slow_f, slow, steer=None, stages=STAGES):
    """Free-running S_phi of the ring (rad^2/Hz at 2.4 GHz) from one stage's ISF and noise.

    white[j] is stage noise at bias point j, slow[j] its low-frequency excess at slow_f. The
    white noise of the stages is independent, so it adds in power. The slow part is taken as
    the bias lines', which every stage shares, so it adds in amplitude: an upper bound. The
    slow part acts through the switching tail, whose current changes output with the stage's
    input; steer carries that sign, so that the ISF's mean does not cancel over the cycle."""
    kick_phase, isf = _trace(kick_phase, isf)
    knots = np.concatenate((kick_phase - 1, kick_phase, kick_phase + 1))
    h = np.interp(np.asarray(bias_phase, dtype=float), knots, np.tile(isf, 3))
    signed = h if steer is None else h * np.asarray(steer, dtype=float)
    f = np.asarray(f, dtype=float)
    spectrum = stages * noise.free_running(f, h, white)
    slow = np.asarray(slow, dtype=float)
    if slow.shape != (h.size, np.size(slow_f)):
        raise ValueError(f"slow noise has shape {slow.shape}, not {h.size} bias points by {np.size(slow_f)} frequencies")
    log_f = np.log(np.asarray(slow_f, dtype=float))
    for k, frequency in enumerate(f):
        level = np.array([np.interp(np.log(frequency), log_f, row) for row in slow])
        # free_running's flicker term is mean(h sqrt(S f))^2 / f^3, here mean(h sqrt(S))^2 / f^2
        spectrum[k] += stages**2 * noise.free_running([frequency], signed, np.zeros(h.size), level * frequency)[0]
    return spectrum


def ring_jitter(kick_phase, isf, bias_phase, white, slow_f, slow, beta, steer=None, stages=STAGES):
    """(injected, free-running) rms jitter in s of the ring's own devices, 10 kHz to 75 MHz."""
    f = np.logspace(np.log10(noise.F_LOW), np.log10(noise.F_HIGH), 241)
    spectrum = ring_spectrum(f, kick_phase, isf, bias_phase, white, slow_f, slow, steer, stages)
    shaped = noise.ring_contribution(f, spectrum, beta, F_REF)
    return noise.integrated_jitter(f, shaped), noise.integrated_jitter(f, spectrum)


def ring_frequency(t, v, start):
    """Mean frequency over the whole periods of v after start."""
    t, v = _trace(t, v)
    kept = t >= start
    edges = measure.crossings(t[kept], v[kept])
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings after {start:g} s: the ring does not run")
    return (edges.size - 1) / (edges[-1] - edges[0])


def supply_jitter(frequencies, beta, step=SUPPLY_STEP, ripple=SUPPLY_STEP, tone=SUPPLY_TONE):
    """(worst supply, {supply: rms jitter in s}) for a ripple of `ripple` V peak at `tone` on vcc or vdd.

    frequencies holds the ring's free-running frequency at the nominal supplies and with vcc or
    vdd raised by `step`; the ripple is slow against the ring and its bias, so the static shift
    scales to it."""
    try:
        nominal = _positive(frequencies["nominal"], "nominal frequency")
        shifted = {name: _positive(frequencies[name], f"{name} frequency") for name in ("vcc", "vdd")}
    except (KeyError, TypeError) as exc:
        raise ValueError(f"frequencies need nominal, vcc and vdd: {exc}") from exc
    jitter = {}
    for name, frequency in shifted.items():
        deviation = abs(frequency - nominal) * ripple / _positive(step, "step")
        jitter[name] = noise.tone_jitter(tone, deviation, beta, F_REF) if deviation > 0 else 0.0
    worst = max(jitter, key=jitter.get)
    return worst, jitter


class BandTable:
    """Simulated ring frequencies by band code and vctl, completed into the table the model takes.

    The model's tuning table must hold every code at every vctl of the grid, but the band
    search reads only a few codes, most of them at vmid alone. The missing entries are
    filled from the nearest band with a whole curve, and unread() then names every read
    that the sequence made away from a simulated point, so a run that used a filled entry
    is caught and simulated."""

    def __init__(self, grid, codes=CODES):
        self.grid = tuple(sorted({self.key(v) for v in grid}))
        if len(self.grid) < 2:
            raise ValueError("the vctl grid needs at least two points")
        self.codes = codes
        self.points = {}

    @staticmethod
    def key(vctl):
        # band.run_band sets vctl to four decimals
        return round(float(vctl), 4)

    def add(self, code, vctl, frequency):
        if not 0 <= code < self.codes:
            raise ValueError(f"band {code} is outside the table's {self.codes} codes")
        if self.key(vctl) not in self.grid:
            raise ValueError(f"vctl {vctl} V is not on the grid {self.grid}")
        self.points.setdefault(code, {})[self.key(vctl)] = _positive(frequency, "frequency")

    def missing(self, code, points):
        known = self.points.get(code, {})
        return [v for v in sorted({self.key(p) for p in points}) if v not in known]

    def full(self, code):
        return not self.missing(code, self.grid)

    def value(self, code, vctl):
        return self.points[code][self.key(vctl)]

    def rows(self):
        """Every code's row over the grid, filled where it was not simulated."""
        whole = [code for code in range(self.codes) if self.full(code)]
        if not whole:
            raise ValueError("no band has a whole tuning curve")
        rows = {}
        for code, known in self.points.items():
            nearest = min(whole, key=lambda c: (abs(c - code), c))
            anchor = min(known)
            row = np.array([self.value(nearest, v) for v in self.grid]) * known[anchor] / self.value(nearest, anchor)
            for vctl, frequency in known.items():
                row[self.grid.index(vctl)] = frequency
            rows[code] = row
        for code in range(self.codes):
            if code not in rows:
                rows[code] = rows[min(self.points, key=lambda c: (abs(c - code), c))]
        return np.array([rows[code] for code in range(self.codes)])

    def tuning(self):
        from model.ring_gain import RingTuning
        return RingTuning(self.grid, self.rows())

    def unread(self, trace):
        """{code: vctl points} that the sequence read but that were not simulated."""
        need = {}
        for state, code, vctl in zip(trace["state"], trace["band"], trace["vctl"]):
            if state == "BIAS":
                continue
            if not (np.isfinite(code) and np.isfinite(vctl)):
                raise ValueError(f"the model's trace has no band or vctl in {state}")
            code = int(code)
            if self.full(code):
                continue
            known = self.points.get(code, {})
            if not any(abs(vctl - point) <= 1e-9 for point in known):
                need.setdefault(code, set()).add(float(vctl))
        return need


def band_runs(corner, folder, table):
    """A function that simulates the grid points of a code that the table still lacks."""
    numbers = itertools.count()

    def simulate(code, points):
        missing = table.missing(code, points)
        if missing:
            found = bands.run_band(code, missing, corner, Path(folder) / f"band{code:02d}.{next(numbers)}")
            for vctl, frequency in zip(missing, found["f"]):
                table.add(code, vctl, frequency)
    return simulate


def search_bands(corner, folder, table, vmid, target=TARGET):
    """band.search on this run's band runs: (band, codes visited).

    Every count of the logic is taken with vctl preset to vmid, so each code that the search
    visits, the final code's neighbours among them, is simulated at vmid alone, and only the
    chosen band gets its whole curve."""
    simulate = band_runs(corner, folder, table)

    def mid(code):
        simulate(code, [vmid])
        return table.value(code, vmid)

    def curve(code):
        simulate(code, table.grid)
        return [table.value(code, v) for v in bands.VCTL]

    code, _, visited = bands.search(target, vmid, mid, curve)
    return code, visited


def run_cp(corner, folder, vhold):
    """Acquisition currents, tracking charges and filter values at the corner, held at vhold."""
    log = spice.run(CP_DECK, folder, params={"vhold": f"{vhold:.4f}", "probe": f"{PROBE_HZ:g}"},
                    corner=corner, name="model_cp")
    figures = spice.measures(log)
    up, dn = pump_currents(figures)
    table = spice.read_table(Path(folder) / "model_cp.dat")
    column = next((name for name in table if name.lower() == "i(vc1)"), None)
    if column is None:
        raise spice.SimulationError(f"{folder}/model_cp.dat has no i(Vc1) column")
    charge_up, charge_dn = tracking_charges(table["time"], table[column])
    r1, c1, c2 = filter_from_admittance(PROBE_HZ, *filter_admittances(figures))
    return {"i_up": up, "i_dn": dn, "i_cp": (up + dn) / 2, "charge_up": charge_up, "charge_dn": charge_dn,
            "track_charge": (charge_up + charge_dn) / 2, "r1": r1, "c1": c1, "c2": c2,
            "vmid_bias": figures.get("vmid_v")}


def run_isf(corner, band, vctl, folder, idle=None):
    """ISF of stage s1 from one transient of kicks, and the stage's voltages over one free cycle.

    idle is the refbuf's recorded idle output to replay; None keeps the refbuf's transistors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    centres = kick_centres()
    (folder / "kicks.spice").write_text(kick_source(centres))
    stop = centres[-1] + (ISF_SPACING + 2) / TARGET
    params = {"band": band, "vctl": f"{vctl:.6g}", "stop": f"{stop:.6g}", "step": f"{1 / (50 * TARGET):.4g}"}
    spice.run(refbuf_idle.replayed(ISF_DECK, idle), folder, params=params, corner=corner, name="model_isf")
    table = spice.read_table(folder / "model_isf.dat")
    t = table["time"]
    # counted on s3, which the kicks never drive
    s3 = table["v(s3p)"] - table["v(s3n)"]
    phase, isf = isf_from_kicks(t, s3, centres)
    signals = {name: table[f"v({name})"] for name in ("s0p", "s0n", "s1p", "s1n")}
    bias_phase, bias = bias_points(t, s3, signals, centres[0] - ISF_WIDTH)
    free = t < centres[0]
    return {"phase": phase, "isf": isf, "bias_phase": bias_phase, "bias": bias,
            "frequency": ring_frequency(t[free], s3[free], SUPPLY_START)}


def noise_lines(bias):
    """Control lines of the noise deck: one .noise run at each bias point, its spectrum written."""
    lines = []
    for k in range(len(bias["s0p"])):
        for source, node in (("vin_p", "s0p"), ("vin_n", "s0n"), ("vout_p", "s1p"), ("vout_n", "s1n")):
            lines.append(f"alter {source} dc={bias[node][k]:.6f}")
        # each noise analysis makes two plots, the spectrum first
        lines += [f"noise v(probe_p,probe_n) vin_p {NOISE_SWEEP}",
                  f"wrdata noise_{k}.dat noise{2 * k + 1}.onoise_spectrum"]
    return "\n".join(lines)


def run_noise(corner, band, vctl, bias, folder):
    """(f, white, slow) of the stage's differential noise current at each bias point, in A^2/Hz."""
    folder = Path(folder)
    text = NOISE_DECK.read_text().replace("* NOISE_POINTS", noise_lines(bias))
    text = spice.set_params(text, {"band": band, "vctl": f"{vctl:.6g}"})
    spice.run(text, folder, corner=corner, name="model_noise")
    f, white, slow = None, [], []
    for k in range(len(bias["s0p"])):
        table = spice.read_table(folder / f"noise_{k}.dat")
        names = list(table)
        if len(names) != 2:
            raise spice.SimulationError(f"{folder}/noise_{k}.dat has columns {names}, not frequency and spectrum")
        if f is not None and not np.array_equal(f, table[names[0]]):
            raise spice.SimulationError(f"{folder}/noise_{k}.dat has other frequencies than noise_0.dat")
        f = table[names[0]]
        level, excess = noise_split(f, table[names[1]] ** 2)
        white.append(level)
        slow.append(excess)
    return f, np.array(white), np.array(slow)


def supply_lines(step=SUPPLY_STEP):
    """Control lines of the supply deck: nominal, vcc raised, then vdd raised."""
    lines = []
    for k, (dvcc, dvdd) in enumerate(((0, 0), (step, 0), (0, step))):
        if k:
            lines += [f"alterparam dvcc = {dvcc}", f"alterparam dvdd = {dvdd}", "reset"]
        lines += ["run", f"wrdata supply_{k}.dat v(s2p) v(s2n)"]
    return "\n".join(lines)


def run_supply(corner, band, vctl, folder, idle=None):
    """Free-running frequency at the nominal supplies and with vcc, then vdd, raised by SUPPLY_STEP.

    idle is the refbuf's recorded idle output to replay; None keeps the refbuf's transistors."""
    folder = Path(folder)
    stop = SUPPLY_START + (SUPPLY_CYCLES + 1) / TARGET
    text = refbuf_idle.replayed(SUPPLY_DECK, idle).replace("* SUPPLY_POINTS", supply_lines())
    text = spice.set_params(text, {"band": band, "vctl": f"{vctl:.6g}", "stop": f"{stop:.6g}",
                                   "step": f"{1 / (50 * TARGET):.4g}"})
    spice.run(text, folder, corner=corner, name="model_supply")
    found = {}
    for k, name in enumerate(("nominal", "vcc", "vdd")):
        table = spice.read_table(folder / f"supply_{k}.dat")
        found[name] = ring_frequency(table["time"], table["v(s2p)"] - table["v(s2n)"], SUPPLY_START)
    return found


def correction_from(scan):
    """c(phi) as the kicks bench joins its scan: straight lines, the scan's own gaps allowed."""
    return Correction(scan["phase"], scan["shift"], kind="linear",
                      max_gap=max(0.125, scan["largest_gap"] * 1.001))


def bracket(phase, at):
    """Width in cycles of the scan's interval that holds the phase at, across 1 where it wraps."""
    phase = np.sort(np.mod(np.asarray(phase, dtype=float), 1.0))
    if phase.size < 2:
        raise ValueError("a bracket needs two kicks")
    at = float(np.mod(at, 1.0))
    k = np.searchsorted(phase, at, side="right")
    below = phase[k - 1] if k > 0 else phase[-1] - 1
    above = phase[k] if k < phase.size else phase[0] + 1
    return float(above - below)


def check_zero(phase, zeros, betas, sampler_phase, limit=ZERO_BRACKET):
    """Refuse a zero that the scan's kicks do not hold closely: the plant's choice among the zeros goes by beta."""
    width = bracket(phase, sampler_phase)
    if width > limit:
        listed = ", ".join(f"{zero * 360:.1f} deg (beta {beta:.3f})" for zero, beta in zip(zeros, betas))
        raise NoAnswer(f"the kicks around the sampler's zero at {sampler_phase * 360:.1f} deg lie {width * 360:.1f} deg "
                       f"apart, more than {limit * 360:g}: beta is a chord's slope, and the zeros are {listed}")
    return width


def sequence_runs(table, correction, pump, vmid, simulate, phases=HANDOVER_PHASES, rounds=ROUNDS):
    """The start-up sequence at `phases` hand-over phases, on a table that holds every point read.

    A run that read an entry the band runs did not make has that entry simulated (vmid
    alone when it was read only there, else the whole curve) and every run is repeated."""
    for _ in range(rounds):
        tuning = table.tuning()
        results = {}
        for k in range(phases):
            plant = startup.Plant(correction=correction, tuning=tuning, n=N, f_ref=F_REF, vmid=vmid,
                                  i_cp=pump["i_cp"], r1=pump["r1"], c1=pump["c1"], c2=pump["c2"],
                                  track_charge=pump["track_charge"], handover_phase=k / phases)
            results[k / phases] = startup.simulate(plant)
        need = {}
        for result in results.values():
            for code, points in table.unread(result.trace).items():
                need.setdefault(code, set()).update(points)
        if not need:
            return results, plant
        for code, points in sorted(need.items()):
            only_mid = all(abs(v - vmid) <= 1e-9 for v in points)
            print(f"the sequence read band {code} at {min(points):.4f} to {max(points):.4f} V, "
                  f"away from its simulated points; simulating {'vmid' if only_mid else 'its curve'}")
            simulate(code, [vmid] if only_mid else table.grid)
    raise NoAnswer(f"the sequence still reads unsimulated bands after {rounds} rounds")


def noise_figures(isf, stage, supplies, beta):
    """The jitter and supply figures of the ISF, stage noise and supply runs at the injection's beta."""
    noise_f, white, slow = stage
    steer = steering(isf["bias"]["s0p"], isf["bias"]["s0n"])
    rj_ring, rj_free = ring_jitter(isf["phase"], isf["isf"], isf["bias_phase"], white, noise_f, slow, beta, steer)
    rj_white = ring_jitter(isf["phase"], isf["isf"], isf["bias_phase"], white, noise_f, 0 * slow, beta)[0]
    supply_worst, supply = supply_jitter(supplies, beta)
    found = {
        "isf_max_cycles_per_fc": float(np.max(np.abs(isf["isf"]))) * 1e-15,
        "isf_ring_ghz": isf["frequency"] / 1e9,
        "stage_white_pa2_per_hz": float(np.mean(white)) * 1e24,
        "rj_ring_white_ps": rj_white * 1e12,
        "rj_ring_free_ps": rj_free * 1e12,
        "rj_ring_ps": rj_ring * 1e12,
        "supply_ring_ghz": supplies["nominal"] / 1e9,
    }
    for name in ("vcc", "vdd"):
        found[f"{name}_sensitivity_ppm_per_mv"] = (supplies[name] / supplies["nominal"] - 1) * 1e6 / (SUPPLY_STEP * 1e3)
        found[f"supply_jitter_{name}_ps"] = supply[name] * 1e12
    found["supply_jitter_ps"] = supply[supply_worst] * 1e12
    return found


# printed steps of the noise figures
NOISE_FORMATS = {
    "isf_max_cycles_per_fc": ".5f", "isf_ring_ghz": ".4f", "stage_white_pa2_per_hz": ".4g",
    "rj_ring_white_ps": ".3f", "rj_ring_free_ps": ".3f", "rj_ring_ps": ".3f", "supply_ring_ghz": ".4f",
    "vcc_sensitivity_ppm_per_mv": ".2f", "supply_jitter_vcc_ps": ".3f",
    "vdd_sensitivity_ppm_per_mv": ".2f", "supply_jitter_vdd_ps": ".3f", "supply_jitter_ps": ".3f",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    spice.yield_to_loop()
    corner = args.corner
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"model.{corner}"))
    start = cpu_seconds()
    parts = {}

    # band search
    vmid = spice.corners()[corner]["vdd"] / 2
    table = BandTable(tuple(bands.VCTL) + (vmid,))
    band, visited = search_bands(corner, folder / "band", table, vmid)
    curve = np.array([table.value(band, v) for v in table.grid])
    if not curve[0] < TARGET < curve[-1]:
        raise NoAnswer(f"band {band} spans {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz, not 2.4 GHz")
    tuning = table.tuning()
    vctl = tuning.vctl_for(band, TARGET)
    k_ring = float(tuning.k_ring(band, vctl))
    parts["band"] = cpu_seconds() - start

    # idle refbuf, pump, filter, pulse width, supply and stage noise, two runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        recording = pool.submit(refbuf_idle.record, corner, band, vctl, folder / "refbuf")

        def pump_and_width():
            pump = run_cp(corner, folder / "cp", vctl)
            width = kicks.choose_pw(corner, band, vctl, folder)
            return pump, width, run_supply(corner, band, vctl, folder / "supply", recording.result())

        def stage_noise(idle):
            isf = run_isf(corner, band, vctl, folder / "isf", idle)
            return isf, run_noise(corner, band, vctl, isf["bias"], folder / "noise")

        first = pool.submit(pump_and_width)
        idle = recording.result()
        second = pool.submit(stage_noise, idle)
        pump, (pw, widths, free), supplies = first.result()
        isf, stage = second.result()
    parts["blocks"] = cpu_seconds() - start - sum(parts.values())

    # correction curve at 2.4 GHz in the injection deck
    vctl_kicks = vctl - (free - TARGET) / k_ring
    low, high = tuning.span
    if not low <= vctl_kicks <= high:
        raise NoAnswer(f"the kicks' ring needs vctl {vctl_kicks:.4f} V for 2.4 GHz, outside {low} to {high} V")
    drive = kicks.record_drive(corner, band, vctl_kicks, pw, folder / "kicks")
    parts["drive"] = cpu_seconds() - start - sum(parts.values())
    scan = kicks.scan(corner, band, vctl_kicks, pw, folder / "kicks", phases=PHASES, workers=WORKERS, drive=drive,
                      zero_bracket=ZERO_SPLIT)
    parts["kicks"] = cpu_seconds() - start - sum(parts.values())
    try:
        correction = correction_from(scan)
        results, plant = sequence_runs(table, correction, pump, vmid, band_runs(corner, folder / "band", table))
    except (ValueError, RuntimeError) as exc:
        raise NoAnswer(f"the model gives no lock time: {exc}") from exc
    parts["sequence"] = cpu_seconds() - start - sum(parts.values())
    zeros, betas = correction.zeros()
    beta = float(betas[np.argmin(np.abs(zeros - plant.sampler_phase))])
    zero_bracket = check_zero(scan["phase"], zeros, betas, plant.sampler_phase)
    try:
        noise = noise_figures(isf, stage, supplies, beta)
    except ValueError as exc:
        raise NoAnswer(f"the noise model gives no jitter: {exc}") from exc
    cpu = cpu_seconds() - start

    print(f"model parameters from this run's block simulations at {corner} (schematic)")
    print(f"band search visited {' '.join(str(code) for code in visited)}")
    print(f"band = {band}")
    print(f"vctl_v = {vctl:.4f}")
    print(f"k_ring_mhz_per_v = {k_ring / 1e6:.1f}")
    print(f"band_points = {sum(len(points) for points in table.points.values())}")
    for code, width in widths.items():
        print(f"pw{code}_width_ps = {width * 1e12:.1f}")
    print(f"pw = {pw}")
    print(f"kicks_vctl_v = {vctl_kicks:.4f}")
    print(f"kicks_phases = {scan['phase'].size}")
    print(f"kicks_largest_gap_deg = {scan['largest_gap'] * 360:.2f}")
    print(f"c_max_deg = {correction.c_max * 360:.2f}")
    print(f"c_min_deg = {correction.c_min * 360:.2f}")
    print(f"zero_deg = {plant.sampler_phase * 360:.1f}")
    print(f"zero_bracket_deg = {zero_bracket * 360:.2f}")
    print(f"beta = {beta:.3f}")
    print(f"i_cp_up_ua = {pump['i_up'] * 1e6:.2f}")
    print(f"i_cp_dn_ua = {pump['i_dn'] * 1e6:.2f}")
    print(f"i_cp_ua = {pump['i_cp'] * 1e6:.2f}")
    print(f"track_charge_up_fc = {pump['charge_up'] * 1e15:.3f}")
    print(f"track_charge_dn_fc = {pump['charge_dn'] * 1e15:.3f}")
    print(f"r1_kohm = {pump['r1'] / 1e3:.3f}")
    print(f"c1_pf = {pump['c1'] * 1e12:.2f}")
    print(f"c2_pf = {pump['c2'] * 1e12:.3f}")
    print(f"track_step_ppm = {tracking_step_ppm(pump['track_charge'], pump['c1'], pump['c2'], k_ring, TARGET):.2f}")

    turn, longest = calibration.longest()
    print(f"lock time, enable to LOCK at 2.4 GHz: model estimate at {corner} from this run's block figures,")
    print(f"worst of {HANDOVER_PHASES} hand-over phases of the ring at the pulse. This bench does not measure the")
    print(f"sampler's turn, so CAL takes its longest search over the whole trim (turn at code {turn}), a bound,")
    print("and a restart adds one more such search")
    failed = {phase: result for phase, result in results.items() if result.outcome != "LOCK"}
    for phase, result in sorted(failed.items()):
        print(f"hand-over at {phase * 360:.1f} deg: the sequence ends in {result.outcome} "
              f"after {result.cycles} reference cycles ({' '.join(name for _, name in result.events)})")
    if not failed:
        worst_phase, worst = worst_lock(results)
        times = state_times_us(worst.events)
        print(f"lock_time_us = {worst.lock_time_us:.3f}")
        print(f"lock_time_best_us = {min(result.lock_time_us for result in results.values()):.3f}")
        print(f"handover_worst_deg = {worst_phase * 360:.1f}")
        for name in SEQUENCE:
            print(f"lock_{name.lower()}_us = {times[name]:.3f}")
        print(f"lock_band = {worst.band}")
        print(f"cal_longest_us = {longest.cycles / F_REF * 1e6:.3f}")
        print(f"lock_time_one_restart_us = {one_restart_us(worst.lock_time_us, longest):.3f}")
        print(f"held_error_ppm = {worst.held_errors[0]:.1f}")
        print(f"lol_events = {max(result.lol_events for result in results.values())}")
    print(f"the ISF and supply runs hold the refbuf's idle output at {corner}, recorded with the ring running")
    print("and replayed through the output impedance that its ac probes give")
    refbuf_idle.report(idle)
    print(f"random jitter of the ring's own devices, 10 kHz to 75 MHz at 2.4 GHz: model estimate at {corner}")
    print(f"from {isf['phase'].size} ISF kicks into s1 and .noise of s1 at {BIAS_POINTS} bias points of its cycle,")
    print(f"{STAGES} stages (white noise independent, low-frequency excess common to all), "
          f"shaped by the injection at beta {beta:.3f}")
    print(f"isf_kicks = {isf['phase'].size}")
    for name in ("isf_max_cycles_per_fc", "isf_ring_ghz", "stage_white_pa2_per_hz", "rj_ring_white_ps",
                 "rj_ring_free_ps", "rj_ring_ps"):
        print(f"{name} = {noise[name]:{NOISE_FORMATS[name]}}")
    print("rj_ps is not printed: the reference path, the control path and the phase buffers are not estimated")
    print(f"supply-induced jitter for {SUPPLY_STEP * 1e3:g} mV peak of {SUPPLY_TONE / 1e6:g} MHz ripple on either supply: "
          f"model estimate at {corner}")
    print(f"from the ring's free-running shift for {SUPPLY_STEP * 1e3:g} mV more on each supply, "
          f"shaped by the injection at beta {beta:.3f}")
    for name in ("supply_ring_ghz", "vcc_sensitivity_ppm_per_mv", "supply_jitter_vcc_ps",
                 "vdd_sensitivity_ppm_per_mv", "supply_jitter_vdd_ps", "supply_jitter_ps"):
        print(f"{name} = {noise[name]:{NOISE_FORMATS[name]}}")
    for name, seconds in parts.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_python_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    if failed:
        raise NoAnswer(f"the sequence does not lock at {len(failed)} of {len(results)} hand-over phases")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    except NoAnswer as exc:
        print(f"model bench: no answer: {exc}", file=sys.stderr)
        sys.exit(NO_ANSWER)
