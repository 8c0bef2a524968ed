"""Sampler bench: decision against input timing, both lock states, metastability."""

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
# centre and step of the coarse search that places the sweeps
GUESS = 27.0
COARSE = 5
# source phase offset minus the crossing it gives at the ring stand-in, in ps
SOURCE_LEAD = 25.0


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


def cycles(table, vdd, direction, signal="ds0"):
    """One row per sampling edge: input crossing offset, pulses, polarity and resolution."""
    time = table["time"]
    edges = crossings(time, table["clk"], vdd / 2, +1)
    cross = crossings(time, table[signal], 0.0, direction)
    rows = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else time[-1]
        if stop - edge < 3e-9:
            continue
        span = (time > edge) & (time < stop)
        crossing = nearest(cross, edge, 0.25 / RING)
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


def sweep_params(state, align, centre, quiet=2):
    start = round(centre) + SPAN + SOURCE_LEAD
    return {"state": state, "align": align, "offset": start, "step": 1,
            "cycles": quiet + 2 * SPAN + 1, "quiet": quiet, "tmax": 8}


def locate(folder, corner, vdd, report):
    """Flip of the timing latch to within the coarse step, from one run."""
    quiet = 1
    count = 14
    start = GUESS + COARSE * count / 2 + SOURCE_LEAD
    params = {"state": 0, "align": 0, "offset": start, "step": COARSE,
              "cycles": quiet + count, "quiet": quiet, "tmax": 8}
    table, _, cpu = simulate("locate", folder, corner, params)
    report["cpu_locate_s"] = cpu
    rows = [row for row in cycles(table, vdd, +1)[quiet:] if row["offset"] is not None]
    where, before, after = flip([(row["offset"] * 1e12, decision(row)) for row in rows], "locate")
    if (before, after) != (LATE, EARLY):
        raise BenchError("locate: decision does not go from late to early as the ring gets earlier")
    return where


def sweep(name, folder, corner, vdd, state, align, centre, report):
    table, found, cpu = simulate(name, folder, corner, sweep_params(state, align, centre))
    report[f"cpu_{name}_s"] = cpu
    direction = +1 if state == 0 else -1
    rows = cycles(table, vdd, direction)
    params = sweep_params(state, align, centre)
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
        rows = cycles(table, vdd, +1)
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


def figures(corner, folder):
    vdd = spice.corners()[corner]["vdd"]
    vcc = spice.corners()[corner]["params"]["vcc"]
    report = {}

    tables = {}
    flips = {}
    decisions = {}
    centre = locate(folder, corner, vdd, report)
    for state in (0, 1):
        name = f"state{state}"
        table, found, rows = sweep(name, folder, corner, vdd, state, 0, centre, report)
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
        table, _, rows = sweep(name, folder, corner, vdd, state, 1, centre, report)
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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args()
    folder = args.folder or ROOT / "runs" / "sampler" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        report, tables, results = figures(args.corner, folder)
    except (BenchError, spice.SimulationError) as exc:
        raise SystemExit(f"FAILED: {exc}")
    plots(folder, tables, results)
    for key, value in report.items():
        print(f"{key} = {value:.6g}")
    for offset, early, resolved, start in results:
        print(f"meta offset {offset:.6f} ps: {'early' if early else 'late'}, "
              f"A full at {resolved * 1e12:.1f} ps, window at {start * 1e12:.1f} ps")
    print(f"run folder: {folder}")


if __name__ == "__main__":
    main()
