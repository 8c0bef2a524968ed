"""Correction curve c(phi) of the injection from single refbuf pulses into the free-running ring, and the pulses' after-effect in lock."""

import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import judge, measure, refbuf, replay, spice

DECK = Path(__file__).with_name("injection.sp")
F_REF = 150e6
N = 16
TARGET = N * F_REF
MODES = {"2g4": 16, "1g8": 12}
EDGE = 100e-12
# long enough for the replay's record of each edge, replay.BEFORE + replay.AFTER
HIGH = 2.4e-9
FIRST = 5e-9
LEAD_IN = 2e-9
# Each kick is read one reference period after its pulse centre, where a locked ring takes
# its next pulse, so that c(phi) holds what the pulse leaves in the ring's frequency until
# then. The next pulse of a run comes CLEARANCE ring periods after that instant.
READ_AFTER = 1 / F_REF
CLEARANCE = 2
FIT = 6
# Kicks and lock trains take the reference high for half a period, as in a locked loop, so
# that the refbuf's falling-edge glitch lands where lock puts it.
LOCK_HIGH = 0.5 / F_REF - EDGE
GOLDEN = (5**0.5 - 1) / 2
STAGES = 4
# Kicks closer than this are averaged into one point. A kick repeats to about half a
# degree, so two kicks a degree apart can show a slope of the wrong sign, which ends the
# timed branch there (fast corner, 5.0 and 6.0 degrees, 20.73 and 21.08 degrees of shift).
MERGE = 2.0 / 360
# second-round kicks beyond what `phases` needs: at tt five of its 41 landed within MERGE
# of another, and the third round makes up what the spare ones do not
SPARE = 4
PW_CODES = (0, 1, 2, 3)
WIDTH = refbuf.PW_WIDTH
PW_WINDOW = refbuf.PW_WINDOW
# The pw probe pulses once a code at reference spacing from FIRST, each code set half a
# reference cycle before its edge, with the ring free-running before the first. The first
# pulse after the idle lead-in is as wide as the next to 0.01 ps, so every pulse is read.
PROBE_TAIL = 1.5e-9
# rounds that split a stable zero's bracket
ZERO_ROUNDS = 2
REFBUF_GROUP = re.compile(r"^\* refbuf\n.*?^\* end of refbuf\n", re.MULTILINE | re.DOTALL)
SAVE_LINE = re.compile(r"^\.save .*$", re.MULTILINE)
WRITE_LINE = re.compile(r"^wrdata injection\.dat .*$", re.MULTILINE)
RUN_LINE = re.compile(r"^run$", re.MULTILINE)
DRIVE_TABLE = "drive.txt"


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def reference_source(edges, vdd, high=HIGH):
    """The reference's PWL: a 100 ps rising edge at each instant, high for `high`, then low.

    Instants keep 12 digits: at six, an edge 245 ns into a run moved by up to 0.5 ps."""
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + EDGE, vdd), (start + EDGE + high, vdd), (start + 2 * EDGE + high, 0.0)]
    text = " ".join(f"{t:.12g} {v:.4g}" for t, v in points)
    return f"vref refsrc 0 pwl({text})\n"


def parts(setup):
    """(corner, band, vctl, pw, pulsed, base, n) of a setup, which may end after pulsed."""
    corner, band, vctl, pw, pulsed, *rest = setup
    base, n = (list(rest) + [None, None])[:2]
    return corner, band, vctl, pw, pulsed, base, N if n is None else n


def deck_text(pulsed, drive_lines=None, outputs=(), watch=None, base=None):
    """The injection deck, with the refbuf group replaced by drive_lines when given, `outputs`
    (ngspice vectors) saved and written after its own, and watch, (netlist lines, vector,
    files), added with a stop when that vector passes 0.5. base (m) overrides the side of
    the refbuf's fixed pw load, for design scans."""
    text = DECK.read_text()
    if pulsed is not None:
        text = text.replace(" ring\n", f" ring pulsed={int(pulsed)}\n", 1)
    if base is not None:
        text = refbuf_base(text, base)
    if drive_lines is not None:
        text, count = REFBUF_GROUP.subn(lambda _: drive_lines, text)
        if count != 1:
            raise spice.SimulationError(f"{DECK.name} has {count} refbuf groups, expected one")
    if outputs:
        extra = " " + " ".join(outputs)
        for pattern in (SAVE_LINE, WRITE_LINE):
            text, count = pattern.subn(lambda match: match.group(0) + extra, text)
            if count != 1:
                raise spice.SimulationError(f"{DECK.name} has {count} lines matching {pattern.pattern!r}")
    if watch is not None:
        lines, vector, _ = watch
        text, count = RUN_LINE.subn(lambda match: f"stop when {vector} > 0.5\n" + match.group(0), text)
        if count != 1:
            raise spice.SimulationError(f"{DECK.name} has {count} run lines, expected one")
        text = SAVE_LINE.sub(lambda match: f"{match.group(0)} {vector}", text, count=1)
        text = text.replace("\n.option klu", "\n" + lines + "\n.option klu", 1)
    return text


def refbuf_base(text, base):
    text, count = re.subn(r" vdd 0 refbuf\n", f" vdd 0 refbuf base={base:.4g}\n", text)
    if count != 1:
        raise spice.SimulationError(f"{DECK.name} has {count} refbuf instances, expected one")
    return text


def pw_source(pw, vdd):
    """The pw lines' sources: one code held, or (instant, code) steps from 0 s, each with a 100 ps edge."""
    steps = [(0.0, pw)] if np.ndim(pw) == 0 else [(float(start), code) for start, code in pw]
    if steps[0][0] != 0.0 or any(later <= earlier + EDGE for (earlier, _), (later, _) in zip(steps, steps[1:])):
        raise ValueError(f"pw steps {steps} do not start at 0 s with more than {EDGE:g} s between them")
    if any(code not in PW_CODES for _, code in steps):
        raise ValueError(f"pw steps {steps} hold a code outside {PW_CODES}")
    lines = []
    for bit in (1, 0):
        levels = [((code >> bit) & 1) * vdd for _, code in steps]
        if len(steps) == 1:
            lines.append(f"vpw{bit} pw{bit}src 0 {levels[0]:.4g}")
            continue
        points = [(0.0, levels[0])]
        for (start, _), before, after in zip(steps[1:], levels, levels[1:]):
            points += [(start, before), (start + EDGE, after)]
        lines.append(f"vpw{bit} pw{bit}src 0 pwl({' '.join(f'{t:.6g} {v:.4g}' for t, v in points)})")
    return "\n".join(lines) + "\n"


def simulate(setup, folder, edges, stop, injection=1, drive=None, high=HIGH, watch=None):
    """One run of the injection deck with reference edges at `edges` (a list) or a given source line.

    The pw of setup is a code, or (instant, code) steps for pw_source. With a drive from
    record_drive the refbuf's recorded output stands in for the refbuf, with its edges
    placed at each reference edge; the reference then stays high for `high` after each
    100 ps edge. watch is passed to deck_text."""
    corner = setup[0]
    source = edges if isinstance(edges, str) else reference_source(edges, spice.corners()[corner]["vdd"], high)
    if drive is None:
        return run_deck(setup, folder, stop, injection, source=source, watch=watch)
    if isinstance(edges, str):
        raise ValueError("a replayed drive needs the reference edges as instants, not a source line")
    if not injection:
        raise ValueError("a replayed drive pulses at every edge: hold inj_en low with the refbuf itself")
    matching(drive, setup)
    rises, falls = replay.events(edges, EDGE, high)
    files = {DRIVE_TABLE: replay.table_text(replay.source_table(drive["record"], rises, falls))}
    return run_deck(setup, folder, stop, injection, source=source, drive_lines=replay.netlist(DRIVE_TABLE),
                    files=files, watch=watch)


def run_deck(setup, folder, stop, injection, source=None, drive_lines=None, outputs=(), files=None, watch=None,
             step=None):
    corner, band, vctl, pw, pulsed, base, n = parts(setup)
    # 50 time points a ring cycle
    step = 1 / (50 * n * F_REF) if step is None else step
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corners()[corner]["vdd"]
    if source is not None:
        (folder / "reference.spice").write_text(source)
    for name, text in {**(files or {}), **(watch[2] if watch else {})}.items():
        (folder / name).write_text(text)
    (folder / "pw.spice").write_text(pw_source(pw, vdd))
    params = {"band": band, "vctl": f"{vctl:.6g}", "stop": f"{stop:.6g}", "step": f"{step:.4g}",
              "injection": injection}
    spice.run(deck_text(pulsed, drive_lines, outputs, watch, base), folder, params=params, corner=corner, name="injection")
    return spice.read_table(folder / "injection.dat")


def matching(drive, setup):
    corner, _, _, pw, pulsed, base, _ = parts(setup)
    if not isinstance(drive, dict) or "record" not in drive:
        raise ValueError("a drive is the dict that record_drive returns")
    if drive.get("base") != base:
        raise ValueError(f"the drive was recorded with the pw base load {drive.get('base')}, not {base}")
    if (drive["corner"], drive["pw"], drive["pulsed"]) != (corner, pw, pulsed):
        raise ValueError(f"the drive was recorded at {drive['corner']}, pw {drive['pw']}, pulsed {drive['pulsed']}, "
                         f"not at {corner}, pw {pw}, pulsed {pulsed}")


# Test current into each line for its output resistance. In make replay-check at tt it
# moved the lines by 1 to 5 mV and their edges by at most 0.4 ps, a small signal to the
# output stage.
TEST_CURRENT = 20e-6
RECORDED = ("v(inj_n)", "i(vout_p)", "i(vout_n)")


def recording_lines(test_current, base=None):
    """The refbuf group with an ammeter in each output and a test current into each line."""
    group = REFBUF_GROUP.search(DECK.read_text()).group(0)
    if base is not None:
        group = refbuf_base(group, base)
    group, count = re.subn(r" inj_p inj_n samp_clk ", " out_p out_n samp_clk ", group)
    if count != 1:
        raise spice.SimulationError(f"{DECK.name}'s refbuf instance does not end in inj_p inj_n samp_clk")
    extra = "vout_p out_p inj_p 0\nvout_n out_n inj_n 0\n"
    if test_current:
        extra += f"itest_p 0 inj_p {test_current:.4g}\nitest_n 0 inj_n {test_current:.4g}\n"
    return group.replace("* end of refbuf\n", extra + "* end of refbuf\n")


def record_drive(corner, band, vctl, pw, folder, pulsed=None, base=None, n=N):
    """The refbuf's output at this corner and pw code, loaded by the ring, for simulate(drive=...).

    Two runs with one reference edge each, the second with a test current into both lines,
    in folder/drive and folder/drive_test."""
    folder = Path(folder)
    setup = (corner, band, vctl, pw, pulsed, base, n)
    vdd = spice.corners()[corner]["vdd"]
    source = reference_source([FIRST], vdd)
    stop = FIRST + 2 * EDGE + HIGH + replay.AFTER + 0.1e-9

    def one(name, current):
        return run_deck(setup, folder / name, stop, 1, source=source, drive_lines=recording_lines(current, base),
                        outputs=RECORDED)

    with ThreadPoolExecutor(max_workers=2) as pool:
        plain, test = [job.result() for job in [pool.submit(one, "drive", 0.0),
                                                  pool.submit(one, "drive_test", TEST_CURRENT)]]
    leading, trailing = pulse_edges(plain, vdd)
    if leading.size != 1 or trailing.size != 1:
        raise spice.SimulationError(f"the drive's run shows {leading.size} pulses on inj_p, one expected")
    return {"corner": corner, "band": band, "vctl": vctl, "pw": pw, "pulsed": pulsed, "base": base,
            "record": replay.record(plain, test, FIRST, FIRST + EDGE + HIGH, vdd),
            "delay_s": float(leading[0] - FIRST), "width_s": float(trailing[0] - leading[0])}


def pulse_edges(table, vdd):
    t = table["time"]
    return measure.crossings(t, table["v(inj_p)"], vdd / 2, "rise"), measure.crossings(t, table["v(inj_p)"], vdd / 2, "fall")


def probe_plan(codes=PW_CODES):
    """(reference edges, pw steps) of the probe: one edge a code, each code set half a reference cycle before it."""
    edges = [FIRST + k / F_REF for k in range(len(codes))]
    steps = [(0.0, codes[0])] + [(edge - 0.5 / F_REF, code) for edge, code in zip(edges[1:], codes[1:])]
    return edges, steps


def probe_reading(table, vdd, edges, codes=PW_CODES):
    """({code: width of its pulse at inj_p at vdd / 2}, free-running Hz before the first reference edge)."""
    missing = [name for name in ("time", "v(inj_p)", "s2") if name not in table]
    if missing:
        raise spice.SimulationError(f"the probe run has no {', '.join(missing)}")
    if len(edges) != len(codes):
        raise ValueError(f"{len(edges)} probe edges for {len(codes)} codes")
    leading, trailing = pulse_edges(table, vdd)
    if leading.size != len(edges) or trailing.size != len(edges):
        raise spice.SimulationError(f"{leading.size} pulses start and {trailing.size} end on inj_p, "
                                    f"{len(edges)} expected")
    start = np.asarray(edges, dtype=float)
    inside = (leading > start) & (trailing > leading) & (trailing < start + PROBE_TAIL)
    if not inside.all():
        k = int(np.argmin(inside))
        raise spice.SimulationError(f"the pulse from {leading[k]:.6g} to {trailing[k]:.6g} s does not follow "
                                    f"its reference edge at {start[k]:.6g} s")
    widths = {code: float(width) for code, width in zip(codes, trailing - leading)}
    return widths, 1 / ring_period(table["time"], table["s2"], start[0])


def choose_pw(corner, band, vctl, folder, pulsed=None, period=None, base=None, n=N):
    """(code, widths, free-running Hz): the mode's default pw code and the probe's width of each
    code. It fails when the default's pulse lies outside PW_WINDOW of WIDTH of the ring period,
    which defaults to that of n f_ref.

    One probe run steps through the codes, in folder/pw."""
    modes = {count: mode for mode, count in MODES.items()}
    if n not in modes:
        raise ValueError(f"no mode has N = {n}")
    code = refbuf.PW_DEFAULT[modes[n]]
    period = 1 / (n * F_REF) if period is None else period
    edges, steps = probe_plan()
    table = simulate((corner, band, vctl, steps, pulsed, base, n), Path(folder) / "pw", edges, edges[-1] + PROBE_TAIL)
    widths, free = probe_reading(table, spice.corners()[corner]["vdd"], edges)
    low, high = (WIDTH - PW_WINDOW) * period, (WIDTH + PW_WINDOW) * period
    if not low <= widths[code] <= high:
        raise spice.SimulationError(
            f"pw code {code} of the {modes[n]} mode gives a pulse of {widths[code] * 1e12:.1f} ps "
            f"({widths[code] / period:.3f} T), outside {low * 1e12:.1f} to {high * 1e12:.1f} ps "
            f"({WIDTH - PW_WINDOW:.2f} to {WIDTH + PW_WINDOW:.2f} T)")
    return code, widths, free


def ring_period(t, v, before):
    kept = (t >= LEAD_IN) & (t < before)
    _, periods = measure.periods(t[kept], v[kept])
    return float(np.mean(periods))


def s0_lead(t, s0, s2, before, period):
    """How far s0's rising crossings run ahead of s2's in the free-running stretch, in cycles."""
    kept = (t >= LEAD_IN) & (t < before)
    rise0 = measure.crossings(t[kept], s0[kept])
    rise2 = measure.crossings(t[kept], s2[kept])
    rise2 = rise2[rise2 > rise0[0]]
    last0 = rise0[np.searchsorted(rise0, rise2, side="right") - 1]
    lead = (rise2 - last0) / period
    return float(np.angle(np.mean(np.exp(2j * np.pi * lead))) / (2 * np.pi) % 1.0)


def runt_counts(t, s0, leading, trailing, period):
    """Runts of s0 from one period before each pulse to two after its end."""
    return np.array([judge.runts(t, s0, lead - period, trail + 2 * period)
                     for lead, trail in zip(leading, trailing)])


def run_kicks(setup, folder, edges, drive=None):
    """One transient with a pulse from each reference edge: per-pulse phase, shift and runts."""
    vdd = spice.corners()[setup[0]]["vdd"]
    n = parts(setup)[6]
    # the last pulse's centre comes under 1 ns after its edge, and it is read a reference
    # period later
    stop = edges[-1] + 1e-9 + READ_AFTER + 1 / (n * F_REF)
    table = simulate(setup, folder, edges, stop, drive=drive, high=LOCK_HIGH)
    t = table["time"]
    s0, s2 = table["s0"], table["s2"]
    leading, trailing = pulse_edges(table, vdd)
    if leading.size != len(edges) or trailing.size != len(edges):
        raise spice.SimulationError(f"{folder}: {leading.size} pulses on inj_p, {len(edges)} expected")
    # The free stretch ends at the first reference edge. The refbuf moves s2 by a millivolt
    # within 150 ps of it, and a stretch that ran on to the pulse read the period up to 1e-4 long.
    period = ring_period(t, s2, edges[0])
    centres = (leading + trailing) / 2
    # counted on s2, which the pulse never drives, so a runt on s0 adds no crossing
    phase, shift = cycle_shifts(t, s2, centres, period=period)
    free = (t >= LEAD_IN) & (t < edges[0])
    return {
        "phase_s2": phase, "shift": shift, "period": period,
        "lead": s0_lead(t, s0, s2, edges[0], period),
        "delay": float(np.median(centres - np.asarray(edges))),
        "width": float(np.mean(trailing - leading)),
        "runts": runt_counts(t, s0, leading, trailing, period),
        "free_rise": measure.crossings(t[free], s2[free]),
        "taps": stage_crossings(t, [table.get(f"s{k}") for k in range(STAGES)], centres),
    }


def line_at(times, instant):
    """Crossing count at instant on a line fitted to consecutive crossings at `times`, with its own slope."""
    offset = np.asarray(times, dtype=float) - instant
    return float(np.polyfit(offset, np.arange(offset.size, dtype=float), 1)[1])


def cycle_shifts(t, v, centres, period=None, fit=FIT, after=READ_AFTER):
    """(phase at each pulse, shift) in cycles, each shift read `after` past its pulse centre, > 0 for an advance.

    The free line is fitted to the `fit` rising crossings of v that end one before the pulse,
    the late line to the `fit` that end before the instant centre + after, each with its own
    slope, and the shift is the late line's count at that instant less the free line's. The
    phase is the free line's at the centre, in cycles since its last rising crossing. With
    period, the crossings must lie about a period apart."""
    edges = measure.crossings(t, v)
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)) or np.any(np.diff(centres) <= 0):
        raise ValueError("pulse centres must be one or more increasing instants")
    if int(fit) != fit or fit < 2:
        raise ValueError(f"a line needs at least two crossings, got fit = {fit!r}")
    if not after > 0:
        raise ValueError(f"the reading must come after the pulse, got {after!r} s")
    if period is not None:
        spacing = np.median(np.diff(edges)) / period if edges.size > 1 else 0.0
        if abs(spacing - 1) > 0.1:
            raise ValueError(f"crossing spacing is {spacing:.4g} periods")
    fences = np.concatenate(([-np.inf], centres, [np.inf]))
    phase, shift = [], []
    for k, centre in enumerate(centres):
        instant = centre + after
        last = int(np.searchsorted(edges, centre, side="right")) - 1
        end = int(np.searchsorted(edges, instant, side="left"))
        before, late = slice(last - fit, last), slice(end - fit, end)
        if before.start < 0 or edges[before.start] <= fences[k]:
            raise ValueError(f"pulse at {centre:.6g} s has too few rising crossings between it and the one before")
        if instant >= fences[k + 2]:
            raise ValueError(f"pulse at {centre:.6g} s has another pulse within {after:.4g} s")
        if late.start <= last or t[-1] < instant:
            raise ValueError(f"pulse at {centre:.6g} s has too few rising crossings before its reading at {instant:.6g} s")
        free_at_centre = line_at(edges[before], centre)
        free_at_instant = line_at(edges[before], instant) + last - fit
        phase.append(free_at_centre % 1.0)
        shift.append(line_at(edges[late], instant) + end - fit - free_at_instant)
    return np.array(phase), np.array(shift)


def stage_crossings(t, stages, centres):
    """Rising and falling crossing of each stage nearest each pulse centre, in s from the centre:
    an array (pulses, stages, 2), rise first."""
    found = np.full((len(centres), len(stages), 2), np.nan)
    for k, v in enumerate(stages):
        if v is None:
            raise spice.SimulationError(f"the kicks run has no s{k}")
        for j, edge in enumerate(("rise", "fall")):
            times = measure.crossings(t, v, 0.0, edge)
            nearest = np.abs(times[None, :] - np.asarray(centres)[:, None]).argmin(axis=1)
            found[:, k, j] = times[nearest] - centres
    return found


def spacing(period):
    """Ring periods from one pulse of a run to the next: a reference period's worth and CLEARANCE more."""
    if not period or not period > 0:
        raise ValueError(f"the ring period must be positive, got {period!r}")
    return round(READ_AFTER / period) + CLEARANCE


def first_schedule(workers, kicks, period):
    """Reference edges of the first round: spacing(period) ring periods plus a golden-ratio fraction."""
    plans = []
    for w in range(workers):
        fractions = ((w * kicks + np.arange(kicks)) * GOLDEN) % 1.0
        gaps = (spacing(period) + fractions) * period
        plans.append(list(FIRST + w * period / workers + np.concatenate(([0.0], np.cumsum(gaps[:-1])))))
    return plans


def gap_targets(phases, count):
    """`count` phases, each put in the middle of the widest gap left so far."""
    known = sorted(np.mod(phases, 1.0))
    targets = []
    for _ in range(count):
        ring = np.append(known, known[0] + 1)
        k = int(np.argmax(np.diff(ring)))
        middle = (ring[k] + ring[k + 1]) / 2 % 1.0
        targets.append(middle)
        known = sorted(known + [middle])
    return targets


def growth(targets, knots, values):
    """|1 + dc/dphi| of the joined curve at each target, the factor by which a kick there carries
    a phase error on to the next kick of its run."""
    targets = np.asarray(targets, dtype=float)
    h = MERGE / 2
    slope = (np.interp(targets + h, knots, values) - np.interp(targets - h, knots, values)) / (2 * h)
    return np.abs(1 + slope)


def gap_schedule(first, targets, runs, period):
    """Reference edges of a gap-filling round that put the pulse centres at the target s2 phases, one list a run.

    Every run is the same up to its first pulse, so the free-running crossings of the first
    round place the first pulse; each later one allows for the shifts that the known curve
    predicts for the pulses before it. Each run takes its targets in rising order of growth,
    so that a kick on the curve's jump, whose shift no curve predicts, comes late and
    misplaces few later kicks."""
    rise = first["free_rise"]
    order = np.argsort(first["phase_s2"])
    known_phase, known_shift = first["phase_s2"][order], first["shift"][order]
    knots = np.concatenate((known_phase - 1, known_phase, known_phase + 1))
    values = np.tile(known_shift, 3)
    targets = np.asarray(targets, dtype=float)
    ordered = targets[np.argsort(growth(targets, knots, values), kind="stable")]
    plans = []
    for chunk in (ordered[k::runs] for k in range(runs)):
        centre, shifted, edges = FIRST + first["delay"], 0.0, []
        for target in chunk:
            phase = (centre - rise[-1]) / period + shifted
            centre += ((target - phase) % 1.0) * period
            edges.append(centre - first["delay"])
            shifted += float(np.interp(target, knots, values))
            centre += spacing(period) * period
        if edges:
            plans.append(edges)
    return plans


def joined(runs):
    """(phase, shift, runts, lead) of all kicks of the runs, merged, with phase moved onto s0."""
    phase_s2 = np.concatenate([run["phase_s2"] for run in runs])
    shift = np.concatenate([run["shift"] for run in runs])
    runts = np.concatenate([run["runts"] for run in runs])
    lead = float(np.median([run["lead"] for run in runs]))
    return (*merged_kicks((phase_s2 + lead) % 1.0, shift, runts), lead)


def scan(corner, band, vctl, pw, folder, phases=72, workers=4, pulsed=None, drive=None, zero_bracket=None,
         base=None, n=N):
    """c(phi) at `phases` or more pulse phases after merging, in rounds of up to `workers` parallel transients.

    The first round spreads half the pulses by golden-ratio spacing. Its phases also carry
    the shifts of the pulses before them, so some land within MERGE of another; the second
    round fills the widest gaps with what merging leaves short, and SPARE more. Its later
    pulses land a few degrees off target where the first round's curve bends, so some of
    them merge too. Where merging still leaves fewer than `phases`, a third round fills the
    widest gaps with the shortfall, one pulse a run, which places each pulse to a hundredth
    of a degree. With zero_bracket (cycles), up to ZERO_ROUNDS more rounds split the interval
    of kicks around each stable zero until it is no wider, since beta there is the slope of
    the line between those two kicks; the curve is known well near a zero, so these rounds
    share their pulses among the workers. phase is s0's at the pulse centre, in cycles after its
    last rising crossing; shift is in cycles, > 0 an advance, read a reference period after the
    pulse as cycle_shifts reads it."""
    folder = Path(folder)
    setup = (corner, band, vctl, pw, pulsed, base, n)
    per_round = math.ceil(phases / 2 / workers)
    period = 1 / (n * F_REF)

    def round_of(plans, name):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = [pool.submit(run_kicks, setup, folder / f"{name}{w}", plan, drive=drive)
                    for w, plan in enumerate(plans)]
            return [job.result() for job in jobs]

    first = round_of(first_schedule(workers, per_round, period), "first")
    period = float(np.median([run["period"] for run in first]))
    runs = list(first)
    count, split = phases - joined(first)[0].size + SPARE, workers
    for name in ("second", "third"):
        known = {key: np.concatenate([run[key] for run in runs]) for key in ("phase_s2", "shift")}
        seed = dict(first[0], **known)
        runs += round_of(gap_schedule(seed, gap_targets(known["phase_s2"], count), split, period), name)
        phase, shift, runts, lead = joined(runs)
        if phase.size >= phases:
            break
        count = split = phases - phase.size
    else:
        raise spice.SimulationError(f"{phase.size} kick phases after merging, {phases} needed")
    rounds = 2 if name == "second" else 3

    for k in range(ZERO_ROUNDS if zero_bracket is not None else 0):
        targets = zero_targets(phase, shift, zero_bracket)
        if not targets:
            break
        known = {key: np.concatenate([run[key] for run in runs]) for key in ("phase_s2", "shift")}
        seed = dict(first[0], **known)
        runs += round_of(gap_schedule(seed, [(phi - lead) % 1.0 for phi in targets], min(workers, len(targets)),
                                      period), f"zero{k}")
        phase, shift, runts, lead = joined(runs)
        rounds += 1

    single = {"phase": np.concatenate([run["phase_s2"] for run in runs]) + lead,
              "shift": np.concatenate([run["shift"] for run in runs]),
              "taps": np.concatenate([run["taps"] for run in runs])}
    single["phase"] %= 1.0
    found = figures(phase, shift, n=n, runts=runts, single=single, period=period)
    found.update(phase=phase, shift=shift, runts=runts, ring_period_s=period, single=single,
                 kicks=sum(run["shift"].size for run in runs), rounds=rounds,
                 pulse_width_s=float(np.mean([run["width"] for run in runs])), s0_lead_cycles=lead,
                 pulse_delay_s=float(np.median([run["delay"] for run in runs])))
    return found


def zero_targets(phase, shift, width):
    """s0 phases that split the interval of kicks around each stable zero (0 < beta < 2) into
    pieces no wider than width; none where every such interval is narrow enough."""
    phase = np.asarray(phase, dtype=float)
    if not width > 0:
        raise ValueError(f"a zero's bracket must be wider than 0, got {width!r}")
    zero = measure.stable_zero(phase, shift)
    order = np.argsort(phase)
    phase = phase[order]
    targets = []
    for phi, beta in zip(zero["zeros"], zero["beta"]):
        if not 0 < beta < 2:
            continue
        k = int(np.searchsorted(phase, phi, side="right"))
        below = phase[k - 1] if k > 0 else phase[-1] - 1
        above = phase[k] if k < phase.size else phase[0] + 1
        pieces = math.ceil((above - below) / width - 1e-9)
        targets += [float((below + (above - below) * j / pieces) % 1.0) for j in range(1, pieces)]
    return targets


def merged_kicks(phase, shift, runts, within=MERGE):
    """Kicks sorted by phase, with each run of phases closer than `within` averaged into one."""
    order = np.argsort(phase)
    phase, shift, runts = phase[order], shift[order], runts[order]
    group = np.concatenate(([0], np.cumsum(np.diff(phase) >= within)))
    if group[-1] > 0 and phase[0] + 1 - phase[-1] < within:
        group[group == group[-1]] = 0
        phase = np.where(group == 0, np.where(phase > 0.5, phase - 1, phase), phase)
    count = np.bincount(group)
    merged_phase = np.bincount(group, phase) / count % 1.0
    merged_shift = np.bincount(group, shift) / count
    merged_runts = np.bincount(group, runts).astype(int)
    order = np.argsort(merged_phase)
    return merged_phase[order], merged_shift[order], merged_runts[order]


def figures(phase, shift, n=N, runts=None, single=None, period=None, timing_tap=None):
    """c_max, c_min, the zeros with beta, the number of stable ones, the largest gap, the timed
    branch and the map's locking range on it, and with single kicks the tap gains.

    The zeros come from the curve folded into one cycle, as the model joins it, and the
    timed one is the stable zero with beta nearest 1. runts are the merged kicks' own;
    single is the unmerged kicks as scan gives them, with period the ring's."""
    from model.correction import Correction, wrap
    from model.cycle_map import locking_range, timed_zero

    phase, shift = np.asarray(phase, dtype=float), np.asarray(shift, dtype=float)
    gaps = np.diff(np.append(phase, phase[0] + 1))
    curve = Correction(phase, shift, kind="linear", max_gap=max(0.125, gaps.max() * 1.001))
    zeros, beta = curve.zeros()
    stable = (beta > 0) & (beta < 2)
    found = {"c_max": float(shift.max()), "c_min": float(shift.min()), "zeros": zeros, "beta": beta,
             "stable_zeros": int(stable.sum()), "largest_gap": float(gaps.max()),
             "plus": None, "minus": None, "branch": None, "taps": None}
    if not stable.any():
        return found

    branch = curve.branch(timed_zero(curve), inner=INNER)
    if runts is not None:
        runts = np.asarray(runts)
        on = wrap(phase - branch["start"]) <= branch["span"]
        inside = wrap(phase - branch["inner_start"]) <= branch["inner_span"]
        branch["runts"] = int(np.sum(runts[on]))
        branch["inner_runts"] = int(np.sum(runts[inside]))
    found["branch"] = branch
    found["minus"], found["plus"] = locking_range(curve, n, zero=branch["zero"])
    if single is not None:
        found["timing_tap"] = TIMING_TAP if timing_tap is None else timing_tap
        try:
            found["taps"] = tap_gains(single["phase"], single["taps"], branch["zero"], period)
        except ValueError as exc:
            found["taps_error"] = str(exc)
    return found


# the part of the branch that the locking range needs at slow, either way
INNER = 70 / 360
# the kicks that give the tap gains lie this close to the timed zero, one on each side
TAP_REACH = 20 / 360
# the sampler's timing latch sits on s3, its polarity latch on s1
TIMING_TAP = 3
TAP_GAIN_MIN = 0.8


def tap_gains(phase, crossings, zero, period, reach=TAP_REACH):
    """Each stage crossing's shift per unit of phase error before the pulse, from the kicks
    nearest the zero on either side.

    crossings is (kicks, stages, 2) as stage_crossings gives it. Of each stage's rising and
    falling crossing, the one that lies nearer the pulse centre at the zero is taken. A
    crossing that the pulse has not reached moves with the error, gain 1; one that carries
    the pulse's correction has 1 - beta. Returns per stage its gain, the crossing's time
    from the pulse centre at the zero, and its edge."""
    from model.correction import wrap

    phase = np.asarray(phase, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if phase.ndim != 1 or crossings.ndim != 3 or crossings.shape[0] != phase.size or crossings.shape[2] != 2:
        raise ValueError(f"{phase.size} kick phases for crossings of shape {crossings.shape}")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(crossings))):
        raise ValueError("the kicks' phases or stage crossings are not all numbers")
    if not period or not period > 0:
        raise ValueError(f"the ring period must be positive, got {period!r}")
    error = wrap(phase - zero + 0.5) - 0.5
    below, above = np.flatnonzero((error < 0) & (error > -reach)), np.flatnonzero((error > 0) & (error < reach))
    if below.size == 0 or above.size == 0:
        raise ValueError(f"no kick within {reach * 360:.0f} degrees on both sides of the zero at {zero * 360:.1f} degrees")
    a, b = below[np.argmax(error[below])], above[np.argmin(error[above])]
    apart = error[b] - error[a]
    gains = []
    for k in range(crossings.shape[1]):
        options = []
        for edge, name in enumerate(("rise", "fall")):
            early, late = crossings[a, k, edge], crossings[b, k, edge]
            # the nearest crossing of one edge can jump by a period between the two kicks
            if abs(late - early) > period / 4:
                continue
            at_zero = early + (late - early) * -error[a] / apart
            options.append((abs(at_zero), {"gain": float(-(late - early) / (apart * period)),
                                           "time_s": float(at_zero), "edge": name}))
        if not options:
            raise ValueError(f"s{k}'s crossings move by more than a quarter period between the kicks "
                             f"at {phase[a] * 360:.1f} and {phase[b] * 360:.1f} degrees")
        gains.append(min(options, key=lambda option: option[0])[1])
    return gains


# The after-effect is read on a train of AFTER_PULSES pulses, one every reference period from
# AFTER_START, each interval from AFTER_SKIP past a pulse centre to the next pulse's leading
# edge, the last AFTER_READ intervals against the free ring from AFTER_FREE to AFTER_START.
AFTER_FREE = 20e-9
AFTER_START = 30e-9
AFTER_PULSES = 10
AFTER_READ = 4
AFTER_SKIP = 1e-9
# Both lines are held at their operating point through the start-up, so that the free ring
# has settled to a few ppm by AFTER_FREE. Left alone the cascode line relaxes from its
# start-up step with a time constant of about 48 ns. The ring's own heating settles with
# one of about 6 ns.
HELD_LINES = ("xring.casc", "xring.unit")
HOLD_UNTIL = 1e-9
HOLD_RAMP = 100e-12
HOLD_SIEMENS = 0.1
START_RUN = 0.1e-9
# what the spur budget allows the pulses to leave in the ring's frequency between them
AFTER_EFFECT_MAX_PPM = 200.0


def hold_lines(levels):
    """Netlist lines that hold each node of `levels` at its value (volts) until HOLD_UNTIL, released over HOLD_RAMP."""
    share = f"max(0, min(1, ({HOLD_UNTIL:.6g} - time) / {HOLD_RAMP:.6g}))"
    return "".join(f"bstart{k} {node} 0 i=(v({node}) - {value:.6f}) * {HOLD_SIEMENS:g} * {share}\n"
                   for k, (node, value) in enumerate(levels.items()))


def after_effect(t, v, centres, leads, free_start, free_stop, n, read=AFTER_READ, skip=AFTER_SKIP):
    """The ring's mean frequency between pulses against its free run, in ppm, > 0 for a faster ring.

    Each interval runs from `skip` past a pulse centre to the next pulse's leading edge, and
    the last `read` of them are read, each as its rising crossings' mean frequency, against
    the mean frequency of the crossings from free_start to free_stop, which must end before
    the first pulse. Every read interval must hold n crossings from centre to centre."""
    edges = measure.crossings(t, v)
    centres, leads = np.asarray(centres, dtype=float), np.asarray(leads, dtype=float)
    if centres.ndim != 1 or centres.shape != leads.shape or not np.all(np.isfinite(centres)):
        raise ValueError(f"{centres.size} pulse centres for {leads.size} leading edges")
    if np.any(np.diff(centres) <= 0) or np.any(leads >= centres):
        raise ValueError("pulse centres must increase, each after its leading edge")
    if int(read) != read or not 1 <= read < centres.size:
        raise ValueError(f"{centres.size} pulses give {centres.size - 1} intervals, {read!r} to read")
    if not 0 <= free_start < free_stop <= leads[0]:
        raise ValueError(f"the free window {free_start:.4g} to {free_stop:.4g} s must end before the first pulse")
    free = edges[(edges >= free_start) & (edges < free_stop)]
    if free.size < 8:
        raise ValueError(f"{free.size} rising crossings in the free window, at least 8 needed")
    free_hz = (free.size - 1) / (free[-1] - free[0])
    ppm, counts = [], []
    for k in range(centres.size - 1 - read, centres.size - 1):
        inside = edges[(edges > centres[k] + skip) & (edges < leads[k + 1])]
        if inside.size < 4:
            raise ValueError(f"{inside.size} rising crossings between the pulses at {centres[k]:.6g} "
                             f"and {centres[k + 1]:.6g} s")
        ppm.append(1e6 * ((inside.size - 1) / (inside[-1] - inside[0]) / free_hz - 1))
        counts.append(int(np.count_nonzero((edges > centres[k]) & (edges <= centres[k + 1]))))
    if any(count != n for count in counts):
        raise ValueError(f"the train is not locked: {counts} ring cycles in its read intervals, {n} expected")
    return {"free_hz": float(free_hz), "cycles_ppm": np.array(ppm), "after_effect_ppm": float(np.mean(ppm)),
            "counts": counts}


def operating_levels(setup, folder, drive, nodes=HELD_LINES):
    """Each node's voltage at the operating point of the injection deck with the drive idle."""
    outputs = tuple(f"v({node})" for node in nodes)
    edges = [START_RUN + 1e-9]
    rises, falls = replay.events(edges, EDGE, HIGH)
    files = {DRIVE_TABLE: replay.table_text(replay.source_table(drive["record"], rises, falls))}
    table = run_deck(setup, folder, START_RUN, 1, source="vref refsrc 0 0\n",
                     drive_lines=replay.netlist(DRIVE_TABLE), outputs=outputs, files=files)
    return {node: float(table[f"v({node})"][0]) for node in nodes}


def lock_train(setup, folder, drive):
    """The after-effect figures of a train of pulses at f_ref into the ring at setup's vctl, in folder.

    The reference source sets no breakpoints, because the replayed drive needs none between
    its pulses. At 50 points a ring cycle the step at each of the reference's edges moved
    the ring's phase by 0.2 to 0.3 degree, and in a train at tt the two read as about
    170 ppm between pulses (schematic)."""
    if drive is None:
        raise ValueError("the lock train replays the refbuf's recorded drive")
    matching(drive, setup)
    folder = Path(folder)
    n = parts(setup)[6]
    vdd = spice.corners()[setup[0]]["vdd"]
    levels = operating_levels(setup, folder / "start", drive)
    edges = [AFTER_START + k / F_REF for k in range(AFTER_PULSES)]
    rises, falls = replay.events(edges, EDGE, LOCK_HIGH)
    files = {DRIVE_TABLE: replay.table_text(replay.source_table(drive["record"], rises, falls))}
    stop = edges[-1] + 1e-9
    table = run_deck(setup, folder, stop, 1, source="vref refsrc 0 0\n" + hold_lines(levels),
                     drive_lines=replay.netlist(DRIVE_TABLE), files=files)
    leading, trailing = pulse_edges(table, vdd)
    if leading.size != len(edges) or trailing.size != len(edges):
        raise spice.SimulationError(f"{folder}: {leading.size} pulses on inj_p, {len(edges)} expected")
    found = after_effect(table["time"], table["s2"], (leading + trailing) / 2, leading, AFTER_FREE, AFTER_START, n)
    found.update(levels=levels, target_hz=n * F_REF)
    return found


def report_after_effect(found, prefix="kicks", check=True):
    """Print the lock train's figures; with check, then fail on an after-effect beyond AFTER_EFFECT_MAX_PPM."""
    for k, value in enumerate(found["cycles_ppm"]):
        print(f"{prefix}_after_effect_cycle{k}_ppm = {value:.1f}")
    print(f"{prefix}_after_effect_free_ghz = {found['free_hz'] / 1e9:.5f}")
    print(f"{prefix}_after_effect_free_err_ppm = {1e6 * (found['free_hz'] / found['target_hz'] - 1):.1f}")
    print(f"{prefix}_after_effect_ppm = {found['after_effect_ppm']:.1f}")
    if check and abs(found["after_effect_ppm"]) > AFTER_EFFECT_MAX_PPM:
        raise KicksFailure(f"the pulses leave the ring {found['after_effect_ppm']:+.1f} ppm off its free run "
                           f"between them, beyond {AFTER_EFFECT_MAX_PPM:.0f} ppm")


class KicksFailure(spice.SimulationError):
    """The kicks were read, and their figures fail a rule of the curve or the sampler's taps."""


def report(found, prefix="kicks", check=True):
    """Print the scan and its figures; with check, then fail on a second stable zero, on no
    stable zero or on a timing tap below TAP_GAIN_MIN."""
    print("  phase deg  shift deg  runts")
    for p, s, r in zip(found["phase"], found["shift"], found["runts"]):
        print(f"  {p * 360:9.1f}  {s * 360:9.2f}  {r:5d}")
    print(f"{prefix}_simulated = {found['kicks']}")
    print(f"{prefix}_rounds = {found['rounds']}")
    print(f"{prefix}_phases = {found['phase'].size}")
    print(f"{prefix}_largest_gap_deg = {found['largest_gap'] * 360:.2f}")
    print(f"{prefix}_ring_ghz = {1e-9 / found['ring_period_s']:.4f}")
    print(f"{prefix}_pulse_width_ps = {found['pulse_width_s'] * 1e12:.1f}")
    print(f"{prefix}_c_max_deg = {found['c_max'] * 360:.2f}")
    print(f"{prefix}_c_min_deg = {found['c_min'] * 360:.2f}")
    for k, (phi, beta) in enumerate(zip(found["zeros"], found["beta"])):
        print(f"{prefix}_zero_{k}_deg = {phi * 360:.1f}")
        print(f"{prefix}_beta_{k} = {beta:.3f}")
    print(f"{prefix}_runts = {int(np.sum(found['runts']))}")
    print(f"{prefix}_stable_zeros = {found['stable_zeros']}")
    branch = found["branch"]
    if branch is not None:
        print(f"{prefix}_branch_zero_deg = {branch['zero'] * 360:.1f}")
        print(f"{prefix}_branch_start_deg = {branch['start'] * 360:.1f}")
        print(f"{prefix}_branch_end_deg = {branch['end'] * 360:.1f}")
        print(f"{prefix}_branch_c_max_deg = {branch['c_max'] * 360:.2f}")
        print(f"{prefix}_branch_c_min_deg = {branch['c_min'] * 360:.2f}")
        print(f"{prefix}_branch_beta_min = {branch['beta_min']:.3f}")
        print(f"{prefix}_branch_beta_max = {branch['beta_max']:.3f}")
        print(f"{prefix}_branch_runts = {branch['runts']}")
        print(f"{prefix}_branch_inner_start_deg = {branch['inner_start'] * 360:.1f}")
        print(f"{prefix}_branch_inner_end_deg = {branch['inner_end'] * 360:.1f}")
        print(f"{prefix}_branch_inner_beta_min = {branch['inner_beta_min']:.3f}")
        print(f"{prefix}_branch_inner_beta_max = {branch['inner_beta_max']:.3f}")
        print(f"{prefix}_branch_inner_runts = {branch['inner_runts']}")
    if found["plus"] is None:
        print(f"{prefix}: the map finds no stable fixed point at delta = 0")
    else:
        print(f"{prefix}_map_plus_pct = {100 * found['plus']:.3f}")
        print(f"{prefix}_map_minus_pct = {100 * found['minus']:.3f}")
    taps = found.get("taps")
    for k, tap in enumerate(taps or []):
        print(f"{prefix}_tap_gain_s{k} = {tap['gain']:.3f}")
        print(f"{prefix}_tap_time_s{k}_ps = {tap['time_s'] * 1e12:.1f}")
        print(f"{prefix}_tap_edge_s{k} = {tap['edge']}")

    if not check:
        return
    problems = []
    if found["stable_zeros"] != 1:
        beta = ", ".join(f"{360 * phi:.1f} degrees (beta {b:.3f})" for phi, b in zip(found["zeros"], found["beta"])
                         if 0 < b < 2)
        problems.append(f"c(phi) has {found['stable_zeros']} stable zeros, one is needed: {beta or 'none'}")
    if found.get("taps_error"):
        problems.append(f"the tap gains cannot be read: {found['taps_error']}")
    if taps:
        timing = found["timing_tap"]
        if taps[timing]["gain"] < TAP_GAIN_MIN:
            problems.append(f"the timing tap s{timing} has a gain of {taps[timing]['gain']:.3f}, "
                            f"below {TAP_GAIN_MIN}")
    if problems:
        raise KicksFailure("; ".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vctl", type=float, default=None)
    parser.add_argument("--pw", type=int, default=None, help="pw code; chosen from the probe runs when left out")
    parser.add_argument("--pulsed", type=int, default=None, help="pulsed tail units of s0, for design scans")
    parser.add_argument("--base", type=float, default=None, help="side (m) of the refbuf's fixed pw load, for design scans")
    parser.add_argument("--mode", choices=sorted(MODES), default="2g4")
    parser.add_argument("--phases", type=int, default=72)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--replay", action="store_true", help="replay the refbuf's recorded output in the scan")
    args = parser.parse_args(argv)
    n = MODES[args.mode]
    folder = args.folder or spice.ROOT / "runs" / f"kicks_{args.mode}.{args.corner}"
    start = cpu_seconds()

    band, vctl = args.band, args.vctl
    if band is None or vctl is None:
        from benches import band as bands
        preset = bands.preset(args.corner, n * F_REF, folder / "band")
        band, vctl = preset["band"], preset["vctl"]
    print(f"kicks.band = {band}")
    print(f"kicks.vctl_v = {vctl:.4f}")
    pw = args.pw
    if pw is None:
        pw, widths, _ = choose_pw(args.corner, band, vctl, folder, args.pulsed, base=args.base, n=n)
        for code, width in widths.items():
            print(f"kicks.pw{code}_width_ps = {width * 1e12:.1f}")
    print(f"kicks.pw = {pw}")
    # the lock train replays the drive whether or not the scan does
    drive = record_drive(args.corner, band, vctl, pw, folder, args.pulsed, args.base, n)
    found = scan(args.corner, band, vctl, pw, folder, args.phases, args.workers, args.pulsed,
                 drive=drive if args.replay else None, base=args.base, n=n)
    mark = cpu_seconds()
    train = lock_train((args.corner, band, vctl, pw, args.pulsed, args.base, n), folder / "after", drive)
    problems = []
    for show in (lambda: report(found), lambda: report_after_effect(train)):
        try:
            show()
        except KicksFailure as exc:
            problems.append(str(exc))
    print(f"kicks.after_effect_cpu_s = {cpu_seconds() - mark:.1f}")
    print(f"kicks.cpu_s = {cpu_seconds() - start:.1f}")
    if problems:
        raise KicksFailure("; ".join(problems))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        print(f"kicks bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
