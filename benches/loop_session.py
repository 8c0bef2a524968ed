"""The loop's one whole-transistor session: a free run, CAL, the rest search and TRACK."""

import math
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import measure, spice
from model import calibration

DECK = Path(__file__).resolve().parent / "loop.sp"

F_REF = 150e6
EDGE = 100e-12
FIRST_EDGE = 2e-9
# 50 points a cycle at 2.4 GHz; the 1.8 GHz deck keeps it, since at 11.1 ps the whole
# deck stops with "timestep too small" in div2
TSTEP = 1 / (50 * 2.4e9)

# Readings and changes fall 5 ns after each rising reference edge: the held decision is
# settled there, and the trim node sits low between the falling and the next rising
# edge, so switching its capacitors kicks nothing.
READ_AFTER = 5e-9

# Free run, ACQ's state without the PFD: buffers on, reference running, injection off. The
# bias lines that the ring's taps and buffers load settle for about 20 ns from the operating
# point, and the ring slows by about 900 ppm meanwhile (tt, schematic), so the frequency is
# read after that. The ring follows a step of vctl with a tail of some 20 ns, so two probe
# runs of the same deck set the hold first and the session starts from the operating point
# there; the session's own free run then makes a small second correction.
PROBE_START = 16e-9
PROBE_STOP = 22e-9
# The whole deck's gain is not the ring deck's (14% above it at fast), so the second probe sits
# at the ring deck's correction, at least this far from the first, and the two give the gain.
PROBE_SPAN = 2e-3
FREE_START = 18e-9
FREE_STOP = 28e-9
INJECTION_EDGE = 5

# CAL, one reading a code: a noiseless run decides the same way every time
CAL_SETTLE = 2
ONE = 1

# Rest search: the held vctl bisected on the decision, CAL's final check the first reading.
# The ring's frequency follows a step of vctl to about 60% in 5 ns and 90% in 15 ns at tt
# (the V-to-I's bias lines and the tails), more slowly at fast, so each step is read in the
# fourth cycle after it.
REST_SPAN_PPM = 400.0
REST_READINGS = 5
REST_DWELL = 4

# TRACK
TRACK_OFFSET_PPM = 120.0
STEP_DEGREES = 20.0
TRACK_CYCLES = {16: 44, 12: 36}
# the last pulse's decision and vc1's packet lie within 3 ns of its reference edge
TRACK_TAIL = 3e-9

# reference spur at slow: whole periods of its tone at 200 points a ring cycle
SPUR_CYCLES = 4
SPUR_POINTS = 200
# the spur's edges run from the first pulse's centre, 0.74 ns after its edge at slow, so the
# grid outlasts the segment's reference cycles by a quarter of one
SPUR_TAIL = 0.25

# The free run read at 18 to 28 ns is not the ring's at the loop's rest: at fast the whole
# deck's free ring ran -300 ppm from 30 to 300 ns against +62 ppm there (schematic). The
# after-effect's free run is therefore read at the session's end, at the lock's vctl, with
# injection and tracking off, from a settling time after the last pulse: s0's unit line
# relaxes with 14 ns.
LATE_FREE_CYCLES = 8
LATE_FREE_SKIP = 20e-9

HOLD_OHMS = 1.0
RELEASED_OHMS = 1e12

VECTORS = ("v(xdut.s0p)", "v(xdut.s0n)", "v(xdut.s2p)", "v(xdut.s2n)", "v(xdut.inj_p)", "v(xdut.samp_clk)",
           "v(vctl)", "v(xdut.vc1)", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(ph4)", "v(ph5)", "v(ph6)", "v(ph7)",
           "v(vcc)", "v(vdd)", "i(vvcc)", "i(vvdd)", "v(early)", "v(late)", "v(early_level)", "v(polarity)")
FREE_VECTORS = ("v(xdut.s0p)", "v(xdut.s0n)", "v(xdut.s2p)", "v(xdut.s2n)")


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def edge_time(k):
    """The k-th rising reference edge of the unstepped source."""
    return FIRST_EDGE + k / F_REF


def band_bits(band):
    if not 0 <= int(band) <= 31:
        raise ValueError(f"band {band!r} lies outside 0 to 31")
    return {f"b{k}": (int(band) >> k) & 1 for k in range(5)}


def dly_bits(code):
    if not 0 <= int(code) <= 127:
        raise ValueError(f"dly code {code!r} lies outside 0 to 127")
    return [(int(code) >> k) & 1 for k in range(7)]


def reference_pwl(name, node, vdd, cycles, shift=0.0):
    """50 ohm reference source: rising edges at edge_time(k) + shift for k < cycles, 100 ps edges, half duty."""
    period = 1 / F_REF
    if not abs(shift) < period / 4:
        raise ValueError(f"a reference shift of {shift!r} s is not under a quarter period")
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = edge_time(k) + shift
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    text = " ".join(f"{time:.12g} {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def step_seconds(n, degrees=STEP_DEGREES):
    """The reference step, in s: degrees of the ring at N f_ref, earlier edges for a positive step."""
    return degrees / 360 / (n * F_REF)


def grid_source(start, n, cycles=SPUR_CYCLES):
    """A breakpoint grid over `cycles` reference periods from start, every step at most 1 / SPUR_POINTS of a ring cycle.

    A pulse whose rise and fall fill its period sets breakpoints over its first period only
    (ngspice-45), so rise, top, fall and base take one step each. The corners sit half a
    step off the reference's own, because a grid corner on the reference's falling edge
    stopped the deck with "timestep too small"."""
    h = 1 / (SPUR_POINTS * n * F_REF)
    count = math.ceil((cycles + SPUR_TAIL) / F_REF / (4 * h)) + 1
    return (f"vgrid grid 0 pulse(0 1m {start + h / 2:.12g} {h:.6g} {h:.6g} {h:.6g} {4 * h:.6g} {count})\n"
            "rgrid grid 0 1k\n")


@dataclass
class Plan:
    """The session's schedule, in reference edges of the unstepped source."""
    n: int
    spur: bool = False
    cal_most: int = 0
    track_latest: int = 0
    track_end_latest: int = 0
    edges: int = 0
    stop: float = 0.0

    def __post_init__(self):
        if self.n not in TRACK_CYCLES:
            raise ValueError(f"no mode has N = {self.n}")
        self.cal_most = search_readings()
        self.track_latest = INJECTION_EDGE + CAL_SETTLE + self.cal_most + REST_DWELL * (REST_READINGS - 1)
        self.track_end_latest = self.track_latest + TRACK_CYCLES[self.n]
        last = self.track_end_latest + (SPUR_CYCLES if self.spur else 0) + LATE_FREE_CYCLES
        self.edges = last + 2
        self.stop = edge_time(last) + TRACK_TAIL + 0.5e-9


def search_readings():
    """Readings that CAL's first attempt can take at most: coarse steps to the top, bisection and the check."""
    coarse = calibration.DLY_TOP // calibration.CAL_COARSE_STEP + 2
    return coarse + math.ceil(math.log2(calibration.CAL_COARSE_STEP)) + 1


def deck_text(plan, band, pw, sel34, vdd, hold):
    """The session deck: the driver's references, band, pw, mode and the held vctl."""
    text = DECK.read_text()
    plain = reference_pwl("vref", "refsrc", vdd, plan.edges)
    stepped = reference_pwl("vref_step", "stepsrc", vdd, plan.edges, shift=-step_seconds(plan.n))
    for pattern, line in ((r"^vref refsrc 0 0$", plain), (r"^vref_step stepsrc 0 0$", stepped)):
        text, count = re.subn(pattern, lambda _: line, text, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError(f"{DECK.name} has {count} lines matching {pattern!r}, one expected")
    if plan.spur:
        text = text.replace("\n.option ", "\n" + grid_source(edge_time(plan.track_end_latest), plan.n) + ".option ", 1)
    params = band_bits(band)
    params.update(bpw1=(pw >> 1) & 1, bpw0=pw & 1, dly=0, bsel34=int(sel34), vhold=f"{hold:.6f}",
                  tstep=f"{TSTEP:.6g}", tstop=f"{plan.stop:.12g}")
    return spice.set_params(text, params)


def free_frequency(table, start, stop):
    """s2's mean frequency between start and stop from its rising crossings."""
    t = table["time"]
    kept = (t >= start) & (t <= stop)
    s2 = (table["v(xdut.s2p)"] - table["v(xdut.s2n)"])[kept]
    edges = measure.crossings(t[kept], s2, 0.0, "rise")
    if edges.size < 8:
        raise spice.SimulationError(f"the free ring gives {edges.size} rising crossings of s2 from "
                                    f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    index = np.arange(edges.size, dtype=float)
    return float(np.polyfit(edges - edges[0], index, 1)[0])


@dataclass
class Record:
    """What the driver did and read in the session, for the analysis."""
    vdd: float
    hold: list = field(default_factory=list)
    readings: list = field(default_factory=list)
    free: dict = field(default_factory=dict)
    cal: object = None
    rest: dict = field(default_factory=dict)
    track_edge: int = None
    track_end: int = None
    spur_edge: int = None
    late_free: dict = field(default_factory=dict)


def corrected_hold(hold, f_free, target, k_ring):
    corrected = hold + (target - f_free) / k_ring
    if not 0.3 <= corrected <= 0.9:
        raise spice.SimulationError(f"the free ring runs at {f_free / 1e9:.6f} GHz at vctl {hold:.4f} V: N f_ref "
                                    f"needs {corrected:.4f} V, outside 0.3 to 0.9 V")
    return corrected


def probe(folder, corner, plan, band, pw, sel34, vdd, hold):
    """The whole deck's free frequency at the hold, read from PROBE_START to PROBE_STOP after its operating point."""
    folder = Path(folder)
    text = deck_text(plan, band, pw, sel34, vdd, hold)
    with spice.Session(text, folder, corner=corner, name="probe", tstep=TSTEP, tstop=PROBE_STOP + 1e-9,
                       saved=FREE_VECTORS) as session:
        session.advance(PROBE_STOP)
        session.command("set wr_singlescale", "set wr_vecnames", "wrdata probe.txt " + " ".join(FREE_VECTORS))
    return free_frequency(spice.read_table(folder / "probe.txt"), PROBE_START, PROBE_STOP)


def second_probe_hold(first_hold, corrected):
    """The second probe's hold: the ring deck's correction, moved out to PROBE_SPAN from the first when nearer."""
    span = corrected - first_hold
    if abs(span) >= PROBE_SPAN:
        return corrected
    return first_hold + (PROBE_SPAN if span >= 0 else -PROBE_SPAN)


def whole_deck_gain(first, second, k_ring):
    """The whole deck's gain from two probes, (hold, frequency) each, checked against the ring deck's."""
    (v1, f1), (v2, f2) = first, second
    if v2 == v1:
        raise spice.SimulationError("the two probes sit at the same hold, so they give no gain")
    gain = (f2 - f1) / (v2 - v1)
    if not 0.5 * k_ring <= gain <= 1.5 * k_ring:
        raise spice.SimulationError(f"the probes give the whole deck a gain of {gain / 1e6:.1f} MHz/V against the "
                                    f"ring deck's {k_ring / 1e6:.1f}: outside half to one and a half times it")
    return gain


def held(session, value):
    session.alter("vhold", value)
    session.alter("vhold_c1", value)


def read_decision(session, vdd, k):
    """(early, timed) of the held decision of edge k's pulse."""
    session.advance(edge_time(k) + READ_AFTER)
    early = session.value("v(early_level)") > vdd / 2
    timed = (session.value("v(polarity)") > vdd / 2) == bool(calibration.POLARITY_TIMED)
    return int(early), int(timed)


def set_code(session, vdd, code):
    for bit, value in enumerate(dly_bits(code)):
        session.alter(f"vd{bit}", value * vdd)


def ppm_volts(ppm, target, gain):
    return ppm * 1e-6 * target / gain


def run(folder, corner, plan, band, pw, sel34, vdd, hold, gain, on_cal=None):
    """The session from the probes' hold to TRACK's end, the spur segment and the late free run; its table and Record.

    gain is the whole deck's, from the probes: the second correction and the rest search's
    ppm go through it.

    on_cal, when given, is called with the table up to CAL's end and the Record, while the
    session goes on."""
    target = plan.n * F_REF
    record = Record(vdd=vdd)
    folder = Path(folder)
    text = deck_text(plan, band, pw, sel34, vdd, hold)
    with spice.Session(text, folder, corner=corner, name="loop", tstep=TSTEP, tstop=plan.stop,
                       saved=VECTORS) as session:
        # free run and a second correction of vctl through the ring's gain
        session.advance(FREE_STOP)
        session.command("set wr_singlescale", "set wr_vecnames", "wrdata free.txt " + " ".join(FREE_VECTORS))
        table = spice.read_table(folder / "free.txt")
        f_free = free_frequency(table, FREE_START, FREE_STOP)
        corrected = corrected_hold(hold, f_free, target, gain)
        held(session, corrected)
        record.free = {"f_hz": f_free, "vctl_start": hold, "vctl": corrected}
        record.hold.append((session.value("time"), corrected))

        # CAL: injection on, both pumps off, vctl held
        session.advance(edge_time(INJECTION_EDGE - 1) + READ_AFTER)
        session.alter("vinj", vdd)
        search = calibration.Search(coarse=ONE, bisection=ONE, check=ONE, restarts=0)
        k = INJECTION_EDGE + CAL_SETTLE - 1
        while search.end is None:
            k += 1
            code = search.code
            early, timed = read_decision(session, vdd, k)
            record.readings.append({"edge": k, "kind": "cal", "code": code, "early": early, "timed": timed})
            following = search.tell(early, timed)
            if following is not None and following != code:
                set_code(session, vdd, following)
        record.cal = search
        if search.end != calibration.FOUND:
            session.command("set wr_singlescale", "set wr_vecnames", "wrdata loop.txt " + " ".join(VECTORS))
            return spice.read_table(folder / "loop.txt"), record
        if on_cal is not None:
            session.command("set wr_singlescale", "set wr_vecnames", "wrdata cal.txt " + " ".join(VECTORS))
            on_cal(spice.read_table(folder / "cal.txt"), record)

        # rest search: an early ring sits above its rest, so the held vctl goes down
        low, high = -REST_SPAN_PPM, REST_SPAN_PPM
        ppm = 0.0
        early = record.readings[-1]["early"]
        steps = [(ppm, early, k)]
        for _ in range(REST_READINGS - 1):
            low, high = (low, ppm) if early else (ppm, high)
            ppm = (low + high) / 2
            held(session, corrected + ppm_volts(ppm, target, gain))
            record.hold.append((session.value("time"), corrected + ppm_volts(ppm, target, gain)))
            k += REST_DWELL
            early, timed = read_decision(session, vdd, k)
            record.readings.append({"edge": k, "kind": "rest", "ppm": ppm, "early": early, "timed": timed})
            steps.append((ppm, early, k))
        low, high = (low, ppm) if early else (ppm, high)
        rest_ppm = (low + high) / 2
        start_ppm = rest_ppm - TRACK_OFFSET_PPM
        record.rest = {"ppm": rest_ppm, "bracket_ppm": (low, high), "vctl": corrected + ppm_volts(rest_ppm, target, gain),
                       "start_ppm": start_ppm, "start_vctl": corrected + ppm_volts(start_ppm, target, gain),
                       "steps": steps}

        # TRACK: the hold moved 120 ppm below the rest, then released with the step and tracking on
        held(session, record.rest["start_vctl"])
        record.hold.append((session.value("time"), record.rest["start_vctl"]))
        k += 1
        session.advance(edge_time(k) - 1e-9)
        for name, ohms in (("rref", RELEASED_OHMS), ("rref_step", 50.0), ("rhold", RELEASED_OHMS),
                           ("rhold_c1", RELEASED_OHMS)):
            session.command(f"alter {name} = {ohms:g}")
        session.alter("vtrk", vdd)
        record.track_edge = k
        if plan.spur:
            record.track_end = plan.track_end_latest
            record.spur_edge = plan.track_end_latest
            last = plan.track_end_latest + SPUR_CYCLES
        else:
            record.track_end = k + TRACK_CYCLES[plan.n]
            last = record.track_end
        if record.track_end - k < TRACK_CYCLES[plan.n]:
            raise spice.SimulationError(f"TRACK from edge {k} to {record.track_end} is shorter than "
                                        f"{TRACK_CYCLES[plan.n]} cycles")
        session.advance(edge_time(last) + TRACK_TAIL)

        # late free run: injection and tracking off, vctl and vc1 held where they are
        vctl, vc1 = session.value("v(vctl)"), session.value("v(xdut.vc1)")
        session.alter("vhold", vctl)
        session.alter("vhold_c1", vc1)
        for name in ("rhold", "rhold_c1"):
            session.command(f"alter {name} = {HOLD_OHMS:g}")
        session.alter("vtrk", 0.0)
        session.alter("vinj", 0.0)
        off = session.value("time")
        session.advance(edge_time(last + LATE_FREE_CYCLES) + TRACK_TAIL)
        session.command("set wr_singlescale", "set wr_vecnames", "wrdata loop.txt " + " ".join(VECTORS))
    table = spice.read_table(folder / "loop.txt")
    start, stop = off + LATE_FREE_SKIP, edge_time(last + LATE_FREE_CYCLES) + TRACK_TAIL
    record.late_free = {"vctl": vctl, "start": start, "stop": stop, "f_hz": free_frequency(table, start, stop)}
    return table, record
