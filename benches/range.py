"""Locking range of the injected ring around 2.4 GHz: the kicks' prediction, then runs around it judged by the lock judge."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import judge, kicks, measure, monitor, replay, spice

N = kicks.N
TARGET = kicks.TARGET
FIRST = kicks.FIRST
CYCLES = 36
JUDGED = 20
# the first reference cycle that the judge reads; a run is stopped only at a slip from here on
CHECKED = CYCLES - JUDGED
PHASES = 36
# Runs sit on a ladder of steps of BRACKET of each predicted edge: the first two one step
# inside and one outside, then one step further out while both lock, or further in while
# neither does, up to STEPS more.
BRACKET = 0.125
STEPS = 3
# Bisection steps inside each bracket that forms. With one step on each side the bench took
# 1882 s of CPU at tt (schematic, run by hand on commit 1e258a3) against its budget of
# 1800 s, so none is taken.
BISECTIONS = 0
WORKERS = 4
# The ring's start-up from its operating point lifts the cascode line of its tails by about
# 13 mV within 0.5 ns, through the cascodes' gate capacitance, and the line then relaxes
# to its operating point with a time constant of about 48 ns. The ring slows by about
# 116 ppm meanwhile (tt, schematic, free-running runs of 450 ns, the same with the HBTs'
# self-heating off). Every range run therefore holds the line at its operating point,
# read in a START_RUN run, through HOLD_SIEMENS until HOLD_UNTIL, released over
# HOLD_RAMP. A hard switch released at 15 ps, before the start-up kick, stopped every run
# that carries the slip monitor at its first time point. We allow F0_START for what is
# left of the settling and read f0 over F0_WINDOW; the drift over that window was -26.7,
# -15.0 and -39.3 ppm at tt, slow and fast (clean-clone run of commit b9f9597, schematic).
CASCODE = "xring.casc"
START_RUN = 0.1e-9
HOLD_SIEMENS = 0.1
HOLD_UNTIL = 1e-9
HOLD_RAMP = 100e-12
F0_START = 30e-9
F0_WINDOW = 30e-9
# settling run at SETTLE_SHARE of the nearer edge: first pulse SETTLE_ERROR_DEG off the
# model's fixed point, settled within SETTLE_TOLERANCE_DEG of the mean of its last
# SETTLE_TAIL pulses
SETTLE_SHARE = 0.9
SETTLE_ERROR_DEG = 30.0
SETTLE_TOLERANCE_DEG = 2.0
SETTLE_TAIL = 4
SETTLE_START = F0_START
# the settling run's longest, in reference cycles: twice the model's count, the model's
# hold and the tail, up to this
SETTLE_LONGEST = 40
# Runs beyond this side's predicted edge run their full length: the first of them that
# does not lock is the run whose beat is read.
BEAT_SIDE = 1
# exit code of a run whose simulations ran but whose search found no edge
NO_ANSWER = 3


class NoAnswer(RuntimeError):
    """The simulations ran, but the search found no answer."""


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def hold_lines(start):
    """Netlist lines that hold each node of `start` at its value (volts) until HOLD_UNTIL.

    Each node sees HOLD_SIEMENS to its value, ramped down to nothing over the HOLD_RAMP
    before HOLD_UNTIL."""
    share = f"max(0, min(1, ({HOLD_UNTIL:.6g} - time) / {HOLD_RAMP:.6g}))"
    return "".join(f"bhold{k} {node} 0 i=(v({node}) - {value:.6f}) * {HOLD_SIEMENS:g} * {share}\n"
                   for k, (node, value) in enumerate(start.items()))


def simulate(setup, folder, edges, stop, drive, high=kicks.HIGH, watch=None, start=None, outputs=()):
    """kicks.simulate with the replayed drive, each node of `start` held at its value through the start-up.

    start maps node names to volts; its lines go beside the reference source."""
    if drive is None:
        raise ValueError("the range runs replay the refbuf's recorded drive")
    kicks.matching(drive, setup)
    vdd = spice.corners()[setup[0]]["vdd"]
    source = kicks.reference_source(edges, vdd, high) + (hold_lines(start) if start else "")
    rises, falls = replay.events(edges, kicks.EDGE, high)
    files = {kicks.DRIVE_TABLE: replay.table_text(replay.source_table(drive["record"], rises, falls))}
    return kicks.run_deck(setup, folder, stop, 1, source=source, drive_lines=replay.netlist(kicks.DRIVE_TABLE),
                          outputs=outputs, files=files, watch=watch)


def free_frequency(t, v, start, stop):
    """(mean frequency, drift in ppm over the window) of v's rising crossings from start to stop.

    The crossing count is fitted as a quadratic in time, so the drift is the frequency's
    change over the window on that fit."""
    if not 0 <= start < stop:
        raise ValueError(f"the reading window {start!r} to {stop!r} s is not a forward interval")
    edges = measure.crossings(t, v, 0.0, "rise")
    if edges.size == 0 or edges[0] > start + (stop - start) / 4 or edges[-1] < stop - (stop - start) / 4:
        raise ValueError(f"the ring's crossings do not cover the reading window {start:.4g} to {stop:.4g} s")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 8:
        raise ValueError(f"{edges.size} rising crossings in the reading window, at least 8 needed")
    middle = (start + stop) / 2
    curve, slope, _ = np.polyfit(edges - middle, np.arange(edges.size, dtype=float), 2)
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return frequency, 1e6 * 2 * curve * (stop - start) / slope


def pulse_centres(table, vdd):
    """Centre of each whole pulse on inj_p, halfway between its rising and falling crossings."""
    leading, trailing = kicks.pulse_edges(table, vdd)
    after = np.searchsorted(trailing, leading)
    whole = after < trailing.size
    return (leading[whole] + trailing[after[whole]]) / 2


def injected(setup, folder, f0, offset, drive=None, watched=True, timing=None):
    """One injected run at N f_ref = f0 (1 + offset), judged on s2; the judge's verdict with runts.

    A watched run stops at its first slip from reference cycle CHECKED on and is judged by
    where it stopped; a run that goes its full length is judged by judge.injected_run. A run
    that the judge locks counts as locked only where its phase at the pulse, read as the
    kicks read it with timing's s0 lead and free period, lies on timing's branch. Without a
    branch the judge's verdict stands and on_branch is None."""
    f_ref = f0 * (1 + offset) / N
    vdd = spice.corners()[setup[0]]["vdd"]
    edges = list(FIRST + np.arange(CYCLES + 1) / f_ref)
    # the last pulse, under 1 ns after its edge, needs a crossing of s2 after it and two
    # cycles of s0 for its runts
    stop = FIRST + CYCLES / f_ref + 1e-9 + 3 / TARGET
    watch = monitor.watch(N, FIRST + (CHECKED + 0.5) / f_ref, vdd) if watched else None
    table = simulate(setup, folder, edges, stop, drive, high=0.5 / f_ref - kicks.EDGE, watch=watch,
                     start=None if timing is None else timing.get("start"))
    t = table["time"]
    t_pulse = measure.crossings(t, table["v(inj_p)"], vdd / 2, "rise")
    if watched and t[-1] < stop - 1e-12:
        verdict = judge.stopped_run(t, table["s2"], t_pulse, N, CHECKED)
        if verdict is None:
            # the monitor placed a crossing within one time step of a pulse on its other side
            print(f"range run {100 * offset:+.3f}%: stopped at {t[-1]:.4g} s without a slip on s2, run again in full")
            return injected(setup, Path(folder).with_name(Path(folder).name + "_full"), f0, offset, drive, False,
                            timing)
        verdict.update(offset=offset, runts=None, full=False, on_branch=None)
        return verdict
    verdict = judge.injected_run(t, table["s2"], t_pulse, N, judged=JUDGED, least=CYCLES)
    verdict.update(offset=offset, full=True, on_branch=None)
    verdict["runts"] = judge.runts(t, table["s0"], t_pulse[-JUDGED - 1], t[-1])
    verdict["early_off"] = int(np.count_nonzero(verdict["counts"][:CHECKED] != N))
    if verdict["locked"] and timing is not None:
        # the last pulse has too few crossings after it for the next one's fit, so it is left out
        centres = pulse_centres(table, vdd)[-JUDGED - 1:-1]
        phase = judge.branch_phase(t, table["s2"], centres, timing["period"], timing["lead"])
        verdict["lock_phase_deg"] = 360 * judge.circular_mean(phase)
        if timing.get("branch") is not None:
            verdict["on_branch"] = judge.on_branch(verdict["lock_phase_deg"] / 360, timing["branch"])
            if not verdict["on_branch"]:
                verdict.update(locked=False, kind="off_branch")
    # A runt on s0 is an edge that its phase buffers may drop or double, so a run that the
    # judge locks on s2 does not count while s0 makes one.
    if verdict["locked"] and verdict["runts"]:
        verdict.update(locked=False, kind="runts")
    return verdict


def toward_zero(phase, branch):
    """+1 or -1: the way along the circle from phase to the branch's zero."""
    return 1 if (branch["zero"] - phase) % 1.0 < 0.5 else -1


def settle_plan(free_rise, period, lead, delay, target, after):
    """The first reference edge that puts the first pulse's centre at s0 phase `target` (cycles), after `after`.

    free_rise are s2's rising crossings in a free-running run with the same start, and
    delay the reference edge to pulse centre delay."""
    free_rise = np.asarray(free_rise, dtype=float)
    earlier = free_rise[free_rise <= after]
    if earlier.size == 0 or free_rise[-1] < after:
        raise ValueError(f"the free-running run's crossings do not reach {after:.4g} s")
    centre = earlier[-1] + ((target - lead) % 1.0) * period
    return centre - delay


def edge_settling(phase, model_cycles_for, tolerance_deg, hold, tail):
    """Bench and model settling from the same first phase: (bench cycles, model cycles, settled phase).

    phase is s0's phase at every pulse of the run, in cycles; the run settles to the mean of
    its last `tail` phases, which must lie within tolerance_deg of it. model_cycles_for(phi0)
    gives the model's count from the run's first phase."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < hold + tail:
        raise ValueError(f"a settling run needs at least {hold + tail} pulses, got {phase.size}")
    settled = judge.circular_mean(phase[-tail:])
    spread = np.abs(np.mod(phase[-tail:] - settled + 0.5, 1.0) - 0.5).max()
    if spread > tolerance_deg / 360:
        raise ValueError(f"the last {tail} pulses spread {360 * spread:.2f} degrees about their mean, "
                         f"more than the tolerance of {tolerance_deg} degrees")
    bench = judge.settling_count(phase, settled, tolerance_deg, hold)
    model = model_cycles_for(float(phase[0]))
    if not isinstance(model, (int, np.integer)) or model <= 0:
        raise ValueError(f"the model settles in {model!r} cycles, a comparison needs at least one")
    return bench, int(model), settled


def describe(verdict):
    head = f"offset {100 * verdict['offset']:+.3f}%: "
    if verdict["kind"] == "stopped":
        return head + (f"stopped, cycle {verdict['cycle']} held {verdict['count']} ring cycles "
                       f"(counts from cycle {CHECKED} {verdict['counts'][CHECKED:].tolist()})")
    counts = verdict["counts"][-JUDGED:]
    text = head + (f"{verdict['kind']}, spread {verdict['spread_deg']:.2f} deg, "
                   f"drift {verdict['drift_deg']:+.4f} deg a cycle, coverage {verdict['coverage']:.2f}, "
                   f"counts {counts.min()} to {counts.max()}, s0 runts {verdict['runts']}")
    if verdict["early_off"]:
        text += f", {verdict['early_off']} reference cycles before cycle {CHECKED} without {N}"
    if verdict["orbit"] is not None:
        text += f", orbit {verdict['orbit'][0]}:{verdict['orbit'][1]}"
    if "lock_phase_deg" in verdict:
        where = {True: "on the timed branch", False: "off the timed branch", None: "no branch to judge it by"}
        text += f", s0 phase at lock {verdict['lock_phase_deg']:.1f} deg, {where[verdict['on_branch']]}"
    return text


def rung(edge, step):
    """The offset of a ladder step: the predicted edge moved by `step` brackets, same sign."""
    return edge * (1 + step * BRACKET)


def next_step(steps):
    """The next ladder step of a side from {step: locked}, or None once a bracket has formed.

    Further out while every run locks, further in while none does, never down to 0."""
    if not steps:
        return None
    if all(steps.values()):
        return max(steps) + 1
    if not any(steps.values()):
        low = min(steps) - 1
        return low if 1 + low * BRACKET > 0 else None
    return None


def bracket(verdicts, side):
    """(last locked, first unlocked) magnitudes on one side, or None when no run pair brackets an edge."""
    offsets = sorted((abs(o), v["locked"]) for o, v in verdicts.items() if np.sign(o) == side)
    for (inside, locked), (outside, unlocked) in zip(offsets, offsets[1:]):
        if locked and not unlocked:
            return inside, outside
    return None


def within(predicted, inside, outside):
    """Whether the map's edge lies in the bracket of the runs: 1 from the last locked offset to the first unlocked."""
    return int(inside <= predicted <= outside)


def beat_reading(verdicts, edges, f0):
    """Both beat extremes of one unlocked run against the bisected edges, or None.

    The run is the beat that lies nearest its own edge, relative to that edge. None
    without a beat or without both edges."""
    beats = [v for v in verdicts.values() if v["kind"] == "beat"]
    if not beats or set(edges) != {1, -1}:
        return None
    run = min(beats, key=lambda v: abs(abs(v["offset"]) / edges[np.sign(v["offset"])] - 1))
    plus = run["f_max"] / f0 - 1
    minus = 1 - run["f_min"] / f0
    gap = max(abs(plus - edges[1]) / edges[1], abs(minus - edges[-1]) / edges[-1])
    return {"plus": plus, "minus": minus, "gap": gap, "offset": run["offset"]}


def search(predicted, run, workers=WORKERS, bisections=BISECTIONS):
    """Ladder runs on both sides, `run(offset, watched)` giving each verdict; {offset: verdict}.

    predicted is {side: edge magnitude}. Both sides run side by side."""
    verdicts = {}
    steps = {side: {} for side in predicted}
    budget = {side: STEPS for side in predicted}

    def go(jobs):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {offset: pool.submit(run, offset, watched) for offset, watched in jobs}
            for offset, future in futures.items():
                verdicts[offset] = future.result()
                print(f"range run {describe(verdicts[offset])}", flush=True)

    def offset(side, step):
        return side * rung(predicted[side], step)

    def watched(side, step):
        return not (side == BEAT_SIDE and step >= 1)

    go([(offset(side, step), watched(side, step)) for side in predicted for step in (-1, 1)])
    for side in predicted:
        steps[side] = {step: verdicts[offset(side, step)]["locked"] for step in (-1, 1)}
    while True:
        jobs = []
        for side in predicted:
            step = next_step(steps[side])
            if step is not None and budget[side] > 0:
                budget[side] -= 1
                jobs.append((side, step))
        if not jobs:
            break
        go([(offset(side, step), watched(side, step)) for side, step in jobs])
        for side, step in jobs:
            steps[side][step] = verdicts[offset(side, step)]["locked"]

    for _ in range(bisections):
        middles = [side * sum(formed) / 2 for side in predicted
                   if (formed := bracket(verdicts, side)) is not None]
        go([(middle, True) for middle in middles])

    # the beat's run: the first unlocked run beyond the beat side's edge, else the other side's
    if not any(v["kind"] == "beat" for v in verdicts.values() if v["full"]):
        for side in sorted(predicted, key=lambda s: s != -BEAT_SIDE):
            beyond = sorted((o for o, v in verdicts.items()
                             if np.sign(o) == side and abs(o) > predicted[side] and not v["locked"]), key=abs)
            if beyond and not verdicts[beyond[0]]["full"]:
                go([(beyond[0], False)])
                break
    return verdicts


def free_run(setup, folder, drive, stop, start=None, outputs=()):
    """The ring free-running from its start-up kick to `stop`, in the injected runs' deck.

    The replayed drive's first edge lies past the stop, so the ring sees the drive's idle
    levels, as every injected run does before its first pulse."""
    return simulate(setup, folder, [stop + 1e-9], stop, drive, start=start, outputs=outputs)


def settled_ring(setup, folder, drive):
    """(held nodes, f0, f0 drift in ppm, s2's free-running crossings, cascode levels) of the settled ring.

    A short run reads the cascode line's operating point; a second run holds the line
    there through the start-up and reads f0."""
    node = f"v({CASCODE})"
    table = free_run(setup, folder / "start", drive, START_RUN, outputs=(node,))
    level = float(table[node][0])
    held = {CASCODE: level}
    table = free_run(setup, folder / "free", drive, F0_START + F0_WINDOW, start=held, outputs=(node,))
    f0, drift = free_frequency(table["time"], table["s2"], F0_START, F0_START + F0_WINDOW)
    window = table["time"] >= F0_START
    levels = {"operating_point": level, "window": float(np.mean(table[node][window]))}
    return held, f0, drift, measure.crossings(table["time"], table["s2"]), levels


def settle_run(setup, folder, f0, offset, drive, timing, correction, free_rise, delay):
    """The injected run at `offset` from SETTLE_ERROR_DEG off the model's fixed point; its figures.

    The first pulse lands SETTLE_ERROR_DEG from the model's fixed point towards the
    branch's zero, so that the ring pulls in along the branch without a slip. The run
    lasts twice the model's count from that phase, plus the hold and the tail, up to
    SETTLE_LONGEST reference cycles."""
    from model import cycle_map

    found = cycle_map.fixed_point(offset, correction, N)
    if found is None:
        raise NoAnswer(f"the model has no stable fixed point at {100 * offset:+.3f}%")
    phi_star = found[0]
    if timing["branch"] is not None and not judge.on_branch(phi_star, timing["branch"]):
        raise NoAnswer(f"the model's fixed point at {100 * offset:+.3f}% lies at {360 * phi_star:.1f} deg, "
                       "off the timed branch")
    way = toward_zero(phi_star, timing["branch"]) if timing["branch"] is not None else (1 if offset > 0 else -1)
    target = (phi_star + way * SETTLE_ERROR_DEG / 360) % 1.0

    def model_cycles(phi0):
        return cycle_map.settling_cycles(offset, correction, N, phi0, SETTLE_TOLERANCE_DEG)

    hold = cycle_map.HOLD_CYCLES
    cycles = min(2 * model_cycles(target) + hold + SETTLE_TAIL, SETTLE_LONGEST)
    f_ref = f0 * (1 + offset) / N
    first = settle_plan(free_rise, timing["period"], timing["lead"], delay, target, SETTLE_START)
    edges = list(first + np.arange(cycles + 1) / f_ref)
    stop = edges[-1] + 1e-9 + 3 / TARGET
    vdd = spice.corners()[setup[0]]["vdd"]
    table = simulate(setup, folder, edges, stop, drive, high=0.5 / f_ref - kicks.EDGE, start=timing["start"])
    t = table["time"]
    t_pulse = measure.crossings(t, table["v(inj_p)"], vdd / 2, "rise")
    # bounds half a ring cycle from where the pulses fall, so that a pull-in that carries a
    # crossing of s2 across a pulse does not read as a slip
    counts = judge.cycle_counts(measure.crossings(t, table["s2"]), t_pulse[:-1])
    centres = pulse_centres(table, vdd)[:-1]
    phase = judge.branch_phase(t, table["s2"], centres, timing["period"], timing["lead"])
    bench, model, settled = edge_settling(phase, model_cycles, SETTLE_TOLERANCE_DEG, hold, SETTLE_TAIL)
    return {"offset": offset, "cycles": cycles, "target": target, "phi_star": phi_star, "first": float(phase[0]),
            "settled": settled, "bench": bench, "model": model, "slips": int(np.count_nonzero(counts != N)),
            "on_branch": None if timing["branch"] is None else judge.on_branch(settled, timing["branch"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    spice.yield_to_loop()
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"range.{args.corner}"))
    start = cpu_seconds()

    # band, vctl and the pw code at this corner
    from benches import band as bands
    preset = bands.preset(args.corner, TARGET, folder / "band")
    code, widths, free = kicks.choose_pw(args.corner, preset["band"], preset["vctl"], folder)
    vctl = preset["vctl"] - (free - TARGET) / preset["k_ring_hz_per_v"]
    print(f"band = {preset['band']}")
    print(f"vctl_v = {vctl:.5f}")
    for pw, width in widths.items():
        print(f"pw{pw}_width_ps = {width * 1e12:.1f}")
    print(f"pw = {code}")
    print(f"preset_cpu_s = {cpu_seconds() - start:.1f}")

    # the refbuf's output at this corner, replayed in every ring run below
    mark = cpu_seconds()
    drive = kicks.record_drive(args.corner, preset["band"], vctl, code, folder)
    for name, levels in drive["record"]["levels"].items():
        print(f"drive_inj_{name}_r_idle_ohm = {levels['r_idle']:.1f}")
        print(f"drive_inj_{name}_r_pulse_ohm = {levels['r_active']:.1f}")
    print(f"drive_cpu_s = {cpu_seconds() - mark:.1f}")
    setup = (args.corner, preset["band"], vctl, code, None)

    # the settled ring's cascode level and f0
    mark = cpu_seconds()
    held, f0, drift, free_rise, levels = settled_ring(setup, folder, drive)
    print(f"cascode_op_v = {levels['operating_point']:.5f}")
    print(f"cascode_window_mv = {1e3 * (levels['window'] - levels['operating_point']):+.2f}")
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"f0_err_pct = {100 * (f0 / TARGET - 1):.3f}")
    print(f"f0_drift_ppm = {drift:.1f}")
    print(f"f0_cpu_s = {cpu_seconds() - mark:.1f}")

    # kicks, the timed branch and its edges
    mark = cpu_seconds()
    scan = kicks.scan(args.corner, preset["band"], vctl, code, folder / "kicks", phases=PHASES,
                      workers=args.workers, drive=drive)
    kicks.report(scan)
    print(f"kicks_cpu_s = {cpu_seconds() - mark:.1f}")

    # the pulses' after-effect on the ring between them, on a lock train at this vctl
    mark = cpu_seconds()
    kicks.report_after_effect(kicks.lock_train(setup, folder / "after", drive), check=False)
    print(f"after_effect_cpu_s = {cpu_seconds() - mark:.1f}")
    print(f"f0_against_kicks_ppm = {1e6 * (f0 * scan['ring_period_s'] - 1):.1f}")
    branch = scan.get("branch")
    if branch is None:
        print("range: the kicks give no timed branch, so no run can count as locked on it; "
              "the judge's own edges are printed as text and the bench fails")
        if scan["plus"] is None:
            raise NoAnswer("the kicks give no stable fixed point at delta = 0, so no edge to search from")
    else:
        print(f"stable_zeros = {scan.get('stable_zeros')}")
        for key in ("zero", "start", "end"):
            print(f"branch_{key}_deg = {360 * branch[key]:.1f}")
    # with a branch the kicks' map edges are the branch's own
    predicted = {1: scan["plus"], -1: scan["minus"]}
    timing = {"branch": branch, "lead": scan["s0_lead_cycles"], "period": 1 / f0, "start": held}

    # ladder around the predicted edges
    mark = cpu_seconds()

    def run(offset, watched):
        return injected(setup, folder / f"run{100 * offset:+.3f}", f0, offset, drive, watched, timing)

    verdicts = search(predicted, run, args.workers)
    stopped = [v for v in verdicts.values() if v["kind"] == "stopped"]
    print(f"range_runs = {len(verdicts)}")
    print(f"range_runs_stopped = {len(stopped)}")
    print(f"runs_cpu_s = {cpu_seconds() - mark:.1f}")
    for offset, verdict in sorted(verdicts.items()):
        if verdict["locked"]:
            print(f"range lock at {100 * offset:+.3f}%: s0 phase {verdict['lock_phase_deg']:.1f} deg, "
                  f"drift {verdict['drift_deg']:+.4f} deg a cycle")

    found = {}
    for side, name in ((1, "plus"), (-1, "minus")):
        edges = bracket(verdicts, side)
        if edges is None:
            print(f"range {name}: no locked run next to an unlocked one")
            continue
        inside, outside = edges
        found[side] = inside
        phase = verdicts[side * inside]["lock_phase_deg"]
        if branch is None:
            print(f"range {name}: the judge's last locked offset {100 * inside:.3f}% (bracket {100 * inside:.3f} "
                  f"to {100 * outside:.3f}%), s0 phase {phase:.1f} deg, on no known branch")
            continue
        print(f"{name}_pct = {100 * inside:.3f}")
        print(f"{name}_inside_pct = {100 * inside:.3f}")
        print(f"{name}_outside_pct = {100 * outside:.3f}")
        print(f"{name}_step_pct = {100 * (outside - inside):.3f}")
        print(f"{name}_inside_phase_deg = {phase:.1f}")
        # the map's gap below says little once the edge sits on a rung of the map's own
        # edge, 0.125 / 0.875 by construction, so whether the map lands in the bracket is printed
        print(f"{name}_map_in_bracket = {within(predicted[side], inside, outside)}")
    if found and branch is not None:
        gaps = [100 * abs(predicted[side] - edge) / edge for side, edge in found.items()]
        print(f"map_gap_pct = {max(gaps):.2f}")

    full = {o: v for o, v in verdicts.items() if v["full"]}
    reading = beat_reading(full, found, f0)
    if reading is not None:
        print(f"beat_offset_pct = {100 * reading['offset']:.3f}")
        print(f"beat_plus_pct = {100 * reading['plus']:.3f}")
        print(f"beat_minus_pct = {100 * reading['minus']:.3f}")
        print(f"method_gap_pct = {100 * reading['gap']:.2f}")
    else:
        kinds = ", ".join(f"{100 * o:+.3f}% {v['kind']}" for o, v in sorted(full.items()) if not v["locked"])
        print(f"range: no unlocked run of full length beats ({kinds or 'none'}), so the method gap is not measured")
    print(f"lock_runts = {sum(v['runts'] for v in verdicts.values() if v['locked'])}")

    # settling at 90% of the nearer edge, against the model on the same c(phi)
    unsettled = None
    if found:
        mark = cpu_seconds()
        from model.correction import Correction
        gaps = np.diff(np.append(scan["phase"], scan["phase"][0] + 1))
        correction = Correction(scan["phase"], scan["shift"], kind="linear", max_gap=max(0.125, gaps.max() * 1.001))
        side = min(found, key=lambda k: found[k])
        offset = side * SETTLE_SHARE * found[side]
        print(f"edge_settle_offset_pct = {100 * offset:.3f}")
        try:
            result = settle_run(setup, folder / "settle", f0, offset, drive, timing, correction, free_rise,
                                scan["pulse_delay_s"])
        except (NoAnswer, ValueError) as exc:
            unsettled = f"the settling run gives no count: {exc}"
            print(f"range: {unsettled}")
        else:
            print(f"edge_settle_run_cycles = {result['cycles']}")
            print(f"edge_settle_start_err_deg = "
                  f"{360 * ((result['first'] - result['settled'] + 0.5) % 1.0 - 0.5):+.1f}")
            print(f"edge_settle_phase_deg = {360 * result['settled']:.1f}")
            print(f"edge_settle_model_phase_deg = {360 * result['phi_star']:.1f}")
            print(f"edge_settle_slips = {result['slips']}")
            print(f"edge_settle_cycles = {result['bench']}")
            print(f"edge_settle_model_cycles = {result['model']}")
            if result["slips"]:
                unsettled = "the settling run slipped, so its count is not compared"
                print(f"range: {unsettled}")
            else:
                print(f"edge_settle_err_pct = {100 * abs(result['bench'] - result['model']) / result['model']:.1f}")
        print(f"settle_cpu_s = {cpu_seconds() - mark:.1f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    if branch is None:
        raise NoAnswer("the kicks give no timed branch, so no edge is shown on it")
    if len(found) < 2:
        raise NoAnswer("an edge was not bracketed")
    if unsettled:
        raise NoAnswer(unsettled)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        print(f"range bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    except NoAnswer as exc:
        print(f"range bench: no answer: {exc}", file=sys.stderr)
        sys.exit(NO_ANSWER)
