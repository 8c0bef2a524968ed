"""Sampler bench: aperture, hysteresis, hold and sign of the decision, and where the pulse falls."""

import argparse
import math
import resource
from pathlib import Path

import numpy as np

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sampler.sp"
RING = 2.4e9
EARLY, LATE = +1, -1

# sweep half-width around the flip, in ps of input crossing after the samp_clk edge
SPAN = 8
# source phase offset minus the crossing it gives at the ring stand-in, in ps; the
# aperture search starts from it and learns the corner's own
SOURCE_LEAD = 50.0


class BenchError(RuntimeError):
    pass


def crossings(time, value, level=0.0, direction=+1):
    """Interpolated times where value crosses level, rising for direction +1, falling for -1."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def nearest(times, target, limit):
    if len(times) == 0:
        return None
    index = int(np.argmin(np.abs(times - target)))
    return times[index] if abs(times[index] - target) <= limit else None


def cycles_of(table, vdd, direction, signal="ds0", places=None):
    """One row per sampling edge: input crossing offset, pulses, polarity and resolution.

    The crossing taken is the one nearest the edge, or nearest places[k] ps after the k-th edge.
    """
    time = table["time"]
    edges = crossings(time, table["clk"], vdd / 2, +1)
    cross = crossings(time, table[signal], 0.0, direction)
    rows = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else time[-1]
        if stop - edge < 3e-9:
            continue
        span = (time > edge) & (time < stop)
        if places is None:
            crossing = nearest(cross, edge, 0.25 / RING)
        else:
            crossing = nearest(cross, edge + places[len(rows)] * 1e-12, 0.125 / RING) if len(rows) < len(places) else None
        row = {"edge": edge, "offset": None if crossing is None else crossing - edge}
        for name in ("early", "late"):
            wave = table[name + "_v"]
            rise = crossings(time[span], wave[span], vdd / 2, +1)
            fall = crossings(time[span], wave[span], vdd / 2, -1)
            if len(rise) > 1 or len(fall) > 1:
                raise BenchError(f"cycle at {edge:.4e} s: more than one {name} pulse")
            row[name] = len(rise) == 1
            if row[name]:
                if len(fall) != 1 or fall[0] < rise[0]:
                    raise BenchError(f"cycle at {edge:.4e} s: {name} pulse does not end")
                row[name + "_start"] = rise[0] - edge
                row[name + "_width"] = fall[0] - rise[0]
        opens = crossings(time[span], table["window_v"][span], vdd / 2, -1)
        row["window"] = opens[0] - edge if len(opens) else None
        settled = span & (time > edge + 2.5e-9)
        row["polarity"] = float(np.mean(table["polarity_v"][settled])) > vdd / 2
        row["a"] = float(np.mean(table["a_v"][settled])) > vdd / 2
        row["a_wave"] = (time[span] - edge, table["a_v"][span])
        rows.append(row)
    return rows


def decision(row):
    if row["early"] and row["late"]:
        raise BenchError(f"cycle at {row['edge']:.4e} s: early and late together")
    return EARLY if row["early"] else LATE if row["late"] else 0


def flip(points, label):
    """Offset where a two-valued sequence changes, from (offset, value) pairs in sweep order."""
    changes = [i for i in range(1, len(points)) if points[i][1] != points[i - 1][1]]
    if len(changes) != 1:
        raise BenchError(f"{label}: expected one change in the sweep, found {len(changes)}")
    i = changes[0]
    return 0.5 * (points[i - 1][0] + points[i][0]), points[i - 1][1], points[i][1]


def simulate(name, folder, corner, params):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(DECK, folder / name, params=params, corner=corner, name="sampler")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return spice.read_table(folder / name / "waves.txt"), spice.measures(log), cpu


def sweep_params(state, align, centre, lead, quiet=2):
    start = round(centre) + SPAN + lead
    return {"state": state, "align": align, "offset": start, "step": 1,
            "cycles": quiet + 2 * SPAN + 1, "quiet": quiet, "tmax": 8}


def sweep(name, folder, corner, vdd, state, align, centre, lead, report):
    table, found, cpu = simulate(name, folder, corner, sweep_params(state, align, centre, lead))
    report[f"cpu_{name}_s"] = cpu
    direction = +1 if state == 0 else -1
    rows = cycles_of(table, vdd, direction)
    params = sweep_params(state, align, centre, lead)
    quiet = params["quiet"]
    for row in rows[:quiet]:
        if row["early"] or row["late"]:
            raise BenchError(f"{name}: a pulse while trk_en is low")
    for k, row in enumerate(rows):
        row["source"] = params["offset"] - k * params["step"]
    active = [row for row in rows[quiet:] if row["offset"] is not None]
    for row in active:
        if decision(row) == 0:
            raise BenchError(f"{name}: no pulse at offset {row['offset'] * 1e12:.2f} ps")
    return table, found, active


def metastability(folder, corner, vdd, bracket, lead, report):
    """Bisect the s0 flip in source phase with the previous decision late; time the resolution.

    The bracket is in source offsets (ps); lead converts them to the crossing at the ring node.
    """
    low, high = bracket
    results = []
    cpu = 0.0
    for step in range(12):
        source = 0.5 * (low + high) if step > 1 else (low - 1.0 if step == 0 else high + 1.0)
        params = {"state": 0, "align": 0, "offset": f"{source + 40:.9f}", "step": 40,
                  "cycles": 2, "quiet": 1, "tmax": 8}
        table, _, seconds = simulate(f"meta{step:02d}", folder, corner, params)
        cpu += seconds
        rows = cycles_of(table, vdd, +1)
        if len(rows) != 2 or rows[0]["a"]:
            raise BenchError("metastability run: the first cycle must resolve late")
        row = rows[1]
        offset = source - lead
        early = decision(row) == EARLY
        if early != row["a"] or decision(row) == 0:
            raise BenchError("metastability run: decision and timing latch disagree")
        start = row["window"]
        times, wave = row["a_wave"]
        if early:
            up = crossings(times, wave, 0.9 * vdd, +1)
            resolved = up[0] if len(up) else math.inf
        else:
            resolved = 0.0 if np.max(wave[times < start]) < 0.1 * vdd else math.inf
        results.append((offset, early, resolved, start))
        if step > 1:
            if early:
                low = source
            else:
                high = source
    report["cpu_metastability_s"] = cpu
    return results, (low, high)


# aperture search: crossings tried, in ps after the samp_clk edge (less than half a ring
# period wide, so the timing latch turns once inside it), and the halvings of each bracket
WINDOW = (-40.0, 160.0)
BISECTIONS = 11
# bracket around the first turn for the search after an early decision
HYSTERESIS_SPAN = 4.0
HYSTERESIS_BISECTIONS = 6
# the cycle before the tested one sets the previous decision from this far outside the window
MARGIN = 20.0
# distance from the aperture of the crossings that prove the decision's sign
SIDE = 15.0
# samp_clk's width when the refbuf's is not given, ps (the refbuf's at tt)
CLOCK_WIDTH = 175.0
# ns kept after the last sampling edge of an aperture run
KEEP_NS = 3.5
# ps by which a run's crossings may miss their places
LEAD_TOLERANCE = 1.0
# timed stage after the injected one, and the stage delay as a share of the ring period
TIMED_STAGE = 3
STAGE_SHARE = 1 / 8


def held(time, master, slave_open, hold_end):
    """1 when the master's output keeps one sign from the slave's opening to the hold's end."""
    span = (time >= slave_open) & (time <= hold_end)
    if np.count_nonzero(span) < 2:
        raise BenchError("hold check: no samples between the slave's opening and the hold's end")
    values = master[span]
    return int(np.all(values > 0) or np.all(values < 0))


def hold_checks(table, vdd, rows):
    """Per sampling edge, whether the timing and polarity masters held their decisions."""
    time = table["time"]
    opens = crossings(time, table["slave_v"], vdd / 2, +1)
    ends = crossings(time, table["hold_v"], vdd / 2, -1)
    results = []
    for row in rows:
        edge = row["edge"]
        after_open = opens[opens > edge]
        after_end = ends[ends > edge]
        if not after_open.size or not after_end.size:
            raise BenchError(f"cycle at {edge:.4e} s: the slave never opens or the hold never ends")
        if after_open[0] >= after_end[0]:
            raise BenchError(f"cycle at {edge:.4e} s: the hold ends before the slave opens")
        results.append((held(time, table["ap_v"], after_open[0], after_end[0]),
                        held(time, table["bp_v"], after_open[0], after_end[0])))
    return results


def bisect(test, low, high, count):
    """Turn of a test that is True below it and False above, bisected count times.

    test(x) returns the reading and the place where it was actually taken; the turn lies
    between the latest True place and the earliest False one, and both must be seen.
    """
    if count < 1:
        raise BenchError("bisection needs at least one step")
    readings = []
    # A run lands up to LEAD_TOLERANCE from where it was asked. The lead is learnt from
    # both cycles of a run, so near the turn the tested crossing came about 0.17 ps late
    # in every run (this bench at tt, schematic, the working tree on top of commit
    # 823111a). When the last two misses agree in sign, a step asks for the middle less
    # the smaller of them, and the bracket moves to the measured place whenever that
    # lies inside it.
    misses = []
    for _ in range(count):
        middle = 0.5 * (low + high)
        shift = min(misses[-2:], key=abs) if len(misses) >= 2 and misses[-1] * misses[-2] > 0 else 0.0
        asked = middle - shift
        reading, place = test(asked)
        misses.append(place - asked)
        readings.append((place, bool(reading)))
        bound = place if low < place < high else middle
        if reading:
            low = bound
        else:
            high = bound
    return turn_of(readings)


def turn_of(readings):
    """Midpoint between the latest True place and the earliest False one, with their gap."""
    true = [place for place, reading in readings if reading]
    false = [place for place, reading in readings if not reading]
    if not true or not false:
        raise BenchError(f"the readings never turn: {len(true)} early and {len(false)} late")
    if max(true) >= min(false):
        raise BenchError(f"the readings turn more than once: early at {max(true):.3f} ps, late at {min(false):.3f} ps")
    return 0.5 * (max(true) + min(false)), min(false) - max(true)


def pulse_margin(aperture_ps, pulse_start_ps, pulse_end_ps, period_ps, stage=TIMED_STAGE):
    """Time by which the timed crossing precedes the pulse's arrival at its stage, in ps.

    Pulse times are against the samp_clk edge; the pulse reaches the timed stage stage
    delays of T/8 after it reaches the injected one. A crossing inside the pulse at the
    tap, or after it, is the pulse's own edge and fails.
    """
    for name, value in (("aperture", aperture_ps), ("pulse start", pulse_start_ps),
                        ("pulse end", pulse_end_ps), ("period", period_ps)):
        if value is None or not math.isfinite(value):
            raise BenchError(f"pulse check: no {name}")
    if pulse_end_ps <= pulse_start_ps or period_ps <= 0:
        raise BenchError("pulse check: the pulse ends before it starts")
    arrival = pulse_start_ps + stage * STAGE_SHARE * period_ps
    leaves = pulse_end_ps + stage * STAGE_SHARE * period_ps
    if arrival <= aperture_ps < leaves:
        raise BenchError(f"the timed crossing at {aperture_ps:.1f} ps falls inside the pulse at its tap "
                         f"({arrival:.1f} to {leaves:.1f} ps)")
    if aperture_ps >= leaves:
        raise BenchError(f"the timed crossing at {aperture_ps:.1f} ps comes after the pulse at its tap "
                         f"({arrival:.1f} to {leaves:.1f} ps)")
    return arrival - aperture_ps


class Aperture:
    """Decision runs of two cycles: the first sets the previous decision, the second is tested."""

    def __init__(self, corner, folder, clock_width_ps=CLOCK_WIDTH):
        self.corner = corner
        self.clock_width = clock_width_ps
        self.folder = Path(folder)
        self.vdd = spice.corners()[corner]["vdd"]
        self.lead = SOURCE_LEAD
        self.count = 0
        self.cpu = 0.0
        self.holds = []

    def run(self, state, first, step, cycles=2):
        """Cycles whose crossings sit first, first - step, ... ps after their edges.

        The stand-in's delay from its source to the ring node is learnt from each run; a run
        whose crossings miss their places by more than LEAD_TOLERANCE is run again.
        """
        for _ in range(3):
            params = {"state": state, "align": 0, "offset": f"{first + self.lead:.6f}", "step": f"{step:.6f}",
                      "cycles": cycles, "quiet": 1, "tmax": 8, "keep": KEEP_NS,
                      "clock_width": f"{self.clock_width:.3f}"}
            name = f"aperture{self.count:02d}"
            self.count += 1
            table, _, cpu = simulate(name, self.folder, self.corner, params)
            self.cpu += cpu
            places = [first - k * step for k in range(cycles)]
            rows = cycles_of(table, self.vdd, +1 if state == 0 else -1, places=places)
            if len(rows) != cycles or any(row["offset"] is None for row in rows):
                raise BenchError(f"{name}: expected {cycles} cycles with a crossing near each edge")
            error = float(np.mean([first - k * step - row["offset"] * 1e12 for k, row in enumerate(rows)]))
            self.lead += error
            if abs(error) <= LEAD_TOLERANCE:
                self.holds += hold_checks(table, self.vdd, rows)
                return rows
        raise BenchError(f"{name}: the crossings still miss their places by {error:.3f} ps")

    def early(self, x, previous):
        """Timing latch's reading for a crossing x ps after the edge, after a decision the other way,
        and the crossing's measured place."""
        first = WINDOW[1] + MARGIN if previous == LATE else WINDOW[0] - MARGIN
        rows = self.run(0, first, first - x)
        if rows[0]["a"] != (previous == EARLY):
            raise BenchError(f"aperture run at {x:.3f} ps: the first cycle did not read "
                             f"{'early' if previous == EARLY else 'late'}")
        return rows[1]["a"], rows[1]["offset"] * 1e12

    def turn(self, previous, low, high, count):
        return bisect(lambda x: self.early(x, previous), low, high, count)

    def sign(self, state, aperture):
        """Decisions of both sides of the aperture in one lock state: late, then early."""
        rows = self.run(state, aperture + 3 * SIDE, 2 * SIDE, cycles=3)
        got = [decision(row) for row in rows[1:]]
        polarity = [row["polarity"] for row in rows[1:]]
        if got != [LATE, EARLY]:
            raise BenchError(f"state {state}: crossings {SIDE:.0f} ps after and before the aperture gave "
                             f"{got}, expected late then early")
        if polarity != [state == 1] * 2:
            raise BenchError(f"state {state}: polarity reads {polarity}, expected {int(state == 1)}")
        return got


def aperture(corner, folder, window=WINDOW, bisections=BISECTIONS, hysteresis_bisections=HYSTERESIS_BISECTIONS,
             signs=True, clock_width_ps=CLOCK_WIDTH):
    """Aperture, hysteresis, hold and sign of the timing latch at a corner, as plain figures.

    With hysteresis_bisections = 0 the turn is searched after a late decision only, and
    with signs False the two lock states' sign runs are left out: the short form for a
    bench that needs only where the latch turns. clock_width_ps is samp_clk's width at
    the corner, as the refbuf makes it.
    """
    search = Aperture(corner, folder, clock_width_ps)
    after_late, gap_late = search.turn(LATE, window[0], window[1], bisections)
    if hysteresis_bisections:
        after_early, gap_early = search.turn(EARLY, after_late - HYSTERESIS_SPAN, after_late + HYSTERESIS_SPAN,
                                             hysteresis_bisections)
    else:
        after_early, gap_early = math.nan, 0.0
    middle = after_late if math.isnan(after_early) else 0.5 * (after_late + after_early)
    if signs:
        for state in (0, 1):
            search.sign(state, middle)
    timing = [h[0] for h in search.holds]
    polar = [h[1] for h in search.holds]
    return {
        "aperture_ps": middle,
        "turn_after_late_ps": after_late,
        "turn_after_early_ps": after_early,
        # positive when the latch leans to its previous decision
        "hysteresis_ps": after_early - after_late,
        "bracket_ps": max(gap_late, gap_early),
        "hold_cycles": len(search.holds),
        "hold_changed_timing": len(timing) - sum(timing),
        "hold_changed_polarity": len(polar) - sum(polar),
        "sign_checked": int(signs),
        "runs": search.count,
        "source_lead_ps": search.lead,
        "cpu_s": search.cpu,
    }


def figures(corner, folder, centre, lead):
    vdd = spice.corners()[corner]["vdd"]
    vcc = spice.corners()[corner]["params"]["vcc"]
    report = {}

    tables = {}
    flips = {}
    decisions = {}
    for state in (0, 1):
        name = f"state{state}"
        table, found, rows = sweep(name, folder, corner, vdd, state, 0, centre, lead, report)
        tables[name] = (table, rows)
        points = [(row["offset"] * 1e12, decision(row)) for row in rows]
        decisions[name] = points
        where, before, after = flip(points, name)
        if (before, after) != (LATE, EARLY):
            raise BenchError(f"{name}: decision does not go from late to early as the ring gets earlier")
        flips[name] = where
        if any(row["polarity"] != (state == 1) for row in rows):
            raise BenchError(f"{name}: polarity is not {int(state == 1)} in this lock state")
        widths = [row.get("early_width", row.get("late_width")) for row in rows]
        starts = [row.get("early_start", row.get("late_start")) for row in rows]
        report[f"pulse_width_{name}_ns"] = float(np.mean(widths)) * 1e9
        report[f"pulse_width_spread_{name}_ps"] = (max(widths) - min(widths)) * 1e12
        report[f"pulse_start_{name}_ns"] = float(np.max(starts)) * 1e9
        report[f"window_open_{name}_ns"] = float(np.mean([row["window"] for row in rows])) * 1e9
        if state == 0:
            report["power_vcc_mw"] = found["i_vcc"] * vcc * 1e3
            report["power_vdd_mw"] = found["i_vdd"] * vdd * 1e3
            report["i_vcc_ua"] = found["i_vcc"] * 1e6
            time = table["time"]
            slope = np.gradient(table["ds0"], time)
            cross = crossings(time, table["ds0"], 0.0, +1)
            report["input_slope_mv_per_ps"] = float(np.mean(np.interp(cross, time, slope))) / 2 * 1e-9
            report["input_swing_v"] = float(np.max(table["ds0"]) - np.min(table["ds0"])) / 2

    # the same timing error must give the same answer in both lock states
    for (o0, d0) in decisions["state0"]:
        for (o1, d1) in decisions["state1"]:
            if abs(o0 - o1) < 0.5 and min(abs(o0 - flips["state0"]), abs(o1 - flips["state1"])) > 1.0 and d0 != d1:
                raise BenchError(f"lock states disagree at {o0:.2f} ps")
    report["flip_s0_rising_ps"] = flips["state0"]
    report["flip_s0_falling_ps"] = flips["state1"]
    report["sampling_instant_s0_ps"] = 0.5 * (flips["state0"] + flips["state1"])
    report["offset_s0_ps"] = 0.5 * (flips["state0"] - flips["state1"])
    report["state_gap_ps"] = flips["state0"] - flips["state1"]

    for state in (0, 1):
        name = f"aligned{state}"
        table, _, rows = sweep(name, folder, corner, vdd, state, 1, centre, lead, report)
        points = [(row["offset"] * 1e12, row["polarity"]) for row in rows]
        where, before, after = flip(points, name)
        if (before, after) != (state == 1, state == 0):
            raise BenchError(f"{name}: polarity latch flips the wrong way")
        report[f"flip_s2_{'rising' if state == 0 else 'falling'}_ps"] = where
        timing = [(row["offset"] * 1e12, (decision(row) == EARLY) != row["polarity"]) for row in rows]
        where, _, _ = flip(timing, name + " timing latch")
        report[f"flip_s0_{'rising' if state == 0 else 'falling'}_aligned_ps"] = where
    report["sampling_instant_s2_ps"] = 0.5 * (report["flip_s2_rising_ps"] + report["flip_s2_falling_ps"])
    report["offset_s2_ps"] = 0.5 * (report["flip_s2_rising_ps"] - report["flip_s2_falling_ps"])

    rows = tables["state0"][1]
    lead = float(np.mean([row["source"] - row["offset"] * 1e12 for row in rows]))
    report["source_lead_ps"] = lead
    left = max(row["source"] for row in rows if decision(row) == EARLY)
    right = min(row["source"] for row in rows if decision(row) == LATE)
    results, bracket = metastability(folder, corner, vdd, (left, right), lead, report)
    centre = 0.5 * sum(bracket) - lead
    misses = [r for r in results if not r[2] < r[3]]
    if misses:
        raise BenchError(f"unresolved at {misses[0][0] - centre:.4g} ps from the flip")
    closest = min(results, key=lambda r: abs(r[0] - centre))
    report["meta_flip_ps"] = centre
    report["meta_bracket_fs"] = (bracket[1] - bracket[0]) * 1e3
    report["meta_smallest_offset_fs"] = abs(closest[0] - centre) * 1e3
    early_runs = [r for r in results if r[1]]
    report["meta_worst_resolution_ps"] = max(r[2] for r in early_runs) * 1e12
    report["meta_window_start_ps"] = min(r[3] for r in results) * 1e12
    report["meta_closest_resolution_ps"] = closest[2] * 1e12 if closest[1] else 0.0
    return report, tables, results


REFBUF_DECK = ROOT / "benches" / "refbuf.sp"
REFBUF_CODES = "Xdut ref inj_en pw1 pw0 0 0 0 0 0 0 0 "


def pulse_timing(corner, folder, dly, pw):
    """Start and end of inj_p's pulse against samp_clk's rising edge, in ps, and samp_clk's width,
    from one refbuf run."""
    text = REFBUF_DECK.read_text()
    if text.count(REFBUF_CODES) != 1:
        raise BenchError("the refbuf deck's instance line has changed; its dly pins cannot be set")
    bits = " ".join("vdd_load" if (dly >> k) & 1 else "0" for k in range(6, -1, -1))
    text = text.replace(REFBUF_CODES, f"Xdut ref inj_en pw1 pw0 {bits} ")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(text, Path(folder) / "refbuf", params={"pw1": pw >> 1, "pw0": pw & 1}, corner=corner,
                    name="refbuf")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    found = spice.measures(log)
    for key in ("samp_delay_rise_ps", "width_p_ps", "samp_width_ps"):
        if key not in found:
            raise BenchError(f"refbuf run at dly {dly}, pw {pw}: no {key}")
    start = -found["samp_delay_rise_ps"]
    return start, start + found["width_p_ps"], found["samp_width_ps"], cpu


def plots(folder, tables, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for axis, name in zip(axes, ("state0", "state1")):
        rows = tables[name][1]
        axis.step([r["offset"] * 1e12 for r in rows], [decision(r) for r in rows], where="mid")
        axis.set_ylabel(f"{name}: early +1 / late -1")
        axis.grid(True)
    axes[-1].set_xlabel("ring crossing after samp_clk edge (ps)")
    fig.tight_layout()
    fig.savefig(folder / "sampler_decision.png", dpi=100)

    fig, axes = plt.subplots(3, 1, figsize=(8, 7), sharex=True)
    table = tables["state0"][0]
    rows = tables["state0"][1]
    edge = rows[len(rows) // 2]["edge"]
    keep = (table["time"] > edge - 0.3e-9) & (table["time"] < edge + 2.5e-9)
    t = (table["time"][keep] - edge) * 1e9
    axes[0].plot(t, table["ds0"][keep], label="s0p - s0n")
    axes[0].plot(t, table["ds2"][keep], label="s2p - s2n")
    axes[0].plot(t, table["clk"][keep], label="samp_clk")
    axes[1].plot(t, table["ap_v"][keep], label="master A")
    axes[1].plot(t, table["aq_v"][keep], label="slave A")
    axes[2].plot(t, table["a_v"][keep], label="A (CMOS)")
    axes[2].plot(t, table["early_v"][keep], label="early")
    axes[2].plot(t, table["late_v"][keep], label="late")
    for axis in axes:
        axis.legend(loc="upper right")
        axis.grid(True)
    axes[-1].set_xlabel("time after samp_clk edge (ns)")
    fig.tight_layout()
    fig.savefig(folder / "sampler_waves.png", dpi=100)

    early = [r for r in results if r[1]]
    centre = 0.5 * (max(r[0] for r in early) + min(r[0] for r in results if not r[1]))
    fig, axis = plt.subplots(figsize=(6, 4))
    axis.semilogx([max(abs(r[0] - centre), 1e-6) for r in early], [r[2] * 1e12 for r in early], "o")
    axis.axhline(min(r[3] for r in results) * 1e12, color="k", linestyle="--", label="window opens")
    axis.set_xlabel("input crossing from the flip point (ps)")
    axis.set_ylabel("A at 90% of vdd after samp_clk (ps)")
    axis.legend()
    axis.grid(True)
    fig.tight_layout()
    fig.savefig(folder / "sampler_metastability.png", dpi=100)


def main():
    from model import startup

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--dly", type=int, default=startup.DLY_DEFAULT, help="refbuf trim code of the pulse check")
    parser.add_argument("--pw", type=int, default=1, help="refbuf pulse width code of the pulse check")
    parser.add_argument("--sweeps", action="store_true", help="also the decision sweeps and the metastability search")
    args = parser.parse_args()
    folder = args.folder or ROOT / "runs" / "sampler" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        start, end, width, cpu = pulse_timing(args.corner, folder, args.dly, args.pw)
        found = aperture(args.corner, folder / "aperture", clock_width_ps=width)
        for key, value in found.items():
            print(f"sampler.{key} = {value:.6g}")
        print(f"samp_clk_width_ps = {width:.6g}")
        print(f"pulse_start_ps = {start:.6g}")
        print(f"pulse_end_ps = {end:.6g}")
        print(f"cpu_refbuf_s = {cpu:.6g}")
        margin = pulse_margin(found["aperture_ps"], start, end, 1e12 / RING)
        print(f"timed_before_pulse_ps = {margin:.6g} (dly {args.dly}, pw {args.pw}, s3 three stage delays after s0)")
        if found["hold_changed_timing"] or found["hold_changed_polarity"]:
            raise BenchError(f"a master changed its decision in the hold: {found['hold_changed_timing']} timing and "
                             f"{found['hold_changed_polarity']} polarity cycles of {found['hold_cycles']}")
        if args.sweeps:
            report, tables, results = figures(args.corner, folder, found["aperture_ps"], found["source_lead_ps"])
    except (BenchError, spice.SimulationError) as exc:
        raise SystemExit(f"FAILED: {exc}")
    if args.sweeps:
        plots(folder, tables, results)
        for key, value in report.items():
            print(f"{key} = {value:.6g}")
        for offset, early, resolved, start in results:
            print(f"meta offset {offset:.6f} ps: {'early' if early else 'late'}, "
                  f"A full at {resolved * 1e12:.1f} ps, window at {start * 1e12:.1f} ps")
    print(f"run folder: {folder}")


if __name__ == "__main__":
    main()
