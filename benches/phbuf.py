"""phbuf benches at one corner: ring and divider drive, common-mode pulse, input load, supply ramp."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, spice

BENCHES = Path(__file__).resolve().parent
INSTANCE = "xdut"
PORTS = ("inp", "inn", "en", "out", "ibias_buf", "vcc", "vdd", "gnd")
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN_MODEL = "npn13G2"
STRESS_TABLE = "stress.dat"

DRIVE = ["delay_rise_ps", "delay_fall_ps", "delay_skew_ps", "duty_pct", "edge_rise_ps", "edge_fall_ps",
         "power_vcc_mw", "power_vdd_mw", "power_mw", "in_swing_v"]
STRESS = ["lv_worst_v", "vce_max_v", "vce_min_v"]
RAMP = ["lv_ramp_worst_v", "lv_run_worst_v"]

# case name, deck, parameters, figures from the log, figures from the device voltages
CASES = [
    ("ring_2g4", "phbuf.sp", {"freq": "2.4e9", "sine": "1", "cnode": "100f"}, DRIVE, STRESS),
    ("ring_1g8", "phbuf.sp", {"freq": "1.8e9", "sine": "1", "cnode": "133f"}, DRIVE, STRESS),
    ("div_600m", "phbuf.sp", {"freq": "0.6e9", "sine": "0", "cnode": "60f"}, DRIVE, STRESS),
    ("input", "phbuf_cin.sp", {}, ["cin_high_ff", "cin_low_ff"], []),
    ("ramp_disabled", "phbuf_ramp.sp", {"enable_first": "0"}, ["idle_vdd_ua", "idle_vcc_ua"], RAMP),
    ("ramp_enabled", "phbuf_ramp.sp", {"enable_first": "1"}, [], RAMP),
]

# Common-mode pulse: the injected stage's common mode steps for about 0.53 T at every
# pulse, so the pulse sits over a rising crossing, over a falling one and between them.
CM_CASE = "cm_2g4"
CM_PARAMS = {"freq": "2.4e9", "sine": "1", "cnode": "100f", "cycles": "14"}
CM_HEIGHT = 0.15
CM_WIDTH = 220e-12
CM_LEAD = 1e-9
CM_BEFORE = 1e-9
CM_AFTER = 4e-9
CM_LIMIT = 1e-12
CM_WORKERS = 3


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def buffer_devices(netlist_text):
    """{"lv": [(name, nets)], "npn": [(name, nets)]} of the phbuf subcircuit, nets in terminal order.

    Fails when the netlist defines no phbuf, or when the buffer holds no device of either kind."""
    devices = {"lv": [], "npn": []}
    inside = found = False
    for line in spice.logical_lines(netlist_text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "phbuf":
            inside = found = True
            continue
        if inside and head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model, nets = plain[-1], plain[:-1]
        if model in LV_MODELS:
            devices["lv"].append((words[0], nets[:4]))
        elif model == NPN_MODEL:
            devices["npn"].append((words[0], nets[:3]))
    if not found:
        raise spice.SimulationError("the netlist defines no phbuf")
    if not devices["lv"] or not devices["npn"]:
        raise spice.SimulationError("the phbuf holds no lv MOSFET or no npn13G2")
    return devices


def instance_ports(deck_text, instance=INSTANCE):
    """{port: top-level net} of the buffer under test in a bench deck."""
    for line in spice.logical_lines(deck_text):
        words = line.split()
        if words[0].lower() == instance:
            nets = words[1:-1]
            if words[-1].lower() != "phbuf" or len(nets) != len(PORTS):
                raise spice.SimulationError(f"{instance} is not a phbuf instance with the ports {', '.join(PORTS)}")
            return dict(zip(PORTS, nets))
    raise spice.SimulationError(f"the deck has no {instance} line")


def vector(net, ports, instance=INSTANCE):
    """The ngspice vector of a buffer net seen from the bench, None for ground."""
    net = ports.get(net, f"{instance}.{net}")
    return None if net == "0" else f"v({net})"


def stress_deck(deck_text, devices, instance=INSTANCE):
    """The deck with a wrdata line for every net of the buffer's lv and npn devices, and those vectors."""
    ports = instance_ports(deck_text, instance)
    vectors = sorted({vector(net, ports, instance) for kind in devices.values() for _, nets in kind for net in nets} - {None})
    line = f"set wr_singlescale\nset wr_vecnames\nwrdata {STRESS_TABLE} {' '.join(vectors)}\n.endc"
    if deck_text.count("\n.endc") != 1:
        raise spice.SimulationError("the deck needs exactly one .endc")
    return deck_text.replace("\n.endc", "\n" + line, 1), ports


def device_stress(table, devices, ports, start=None, stop=None, instance=INSTANCE):
    """(worst voltage across any two terminals of an lv device, highest and lowest npn13G2 Vce) from start to stop."""
    if "time" not in table:
        raise spice.SimulationError("the device table has no time")
    t = table["time"]
    kept = np.ones(t.size, dtype=bool)
    if start is not None:
        kept &= t >= start
    if stop is not None:
        kept &= t <= stop
    if not kept.any():
        raise ValueError("no time point between start and stop")

    def wave(net):
        name = vector(net, ports, instance)
        if name is None:
            return np.zeros(int(kept.sum()))
        if name not in table:
            raise spice.SimulationError(f"the device table has no {name}")
        return np.asarray(table[name])[kept]

    lv_worst = 0.0
    for _, nets in devices["lv"]:
        waves = np.array([wave(net) for net in nets])
        lv_worst = max(lv_worst, float(np.max(waves.max(axis=0) - waves.min(axis=0))))
    vce = np.array([wave(c) - wave(e) for _, (c, _, e) in devices["npn"]])
    return lv_worst, float(vce.max()), float(vce.min())


def edge_moves(reference, pulsed, start, stop, period):
    """Each reference edge from start to stop, paired with the pulsed run's edge, and its move in s.

    The pulsed run must hold exactly one edge within a quarter period of each reference edge
    in the window and no other there, so a lost or added edge fails."""
    reference = _increasing(reference, "reference edges")
    pulsed = _increasing(pulsed, "pulsed edges")
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period!r}")
    kept = reference[(reference >= start) & (reference <= stop)]
    if kept.size == 0:
        raise ValueError(f"no reference edge from {start:.6g} to {stop:.6g} s")
    margin = period / 4
    near = pulsed[(pulsed > kept[0] - margin) & (pulsed < kept[-1] + margin)]
    if near.size != kept.size:
        raise ValueError(f"{near.size} pulsed edges against {kept.size} reference edges from "
                         f"{kept[0]:.6g} to {kept[-1]:.6g} s: an edge was lost or added")
    moves = near - kept
    if np.any(np.abs(moves) >= margin):
        raise ValueError(f"an edge moved by {1e12 * np.max(np.abs(moves)):.1f} ps, past a quarter period")
    return kept, moves


def _increasing(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} are not numeric: {exc}") from exc
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must be finite, strictly increasing instants")
    return values


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("largest needs finite values")
    return float(values[np.argmax(np.abs(values))])


def placements(t, vd, after):
    """Centres of the common-mode pulse: on a rising crossing of vd after `after`, on the next falling one, between them."""
    rise = measure.crossings(t, vd, 0.0, "rise")
    rise = rise[rise > after]
    if rise.size == 0:
        raise ValueError(f"vd has no rising crossing after {after:.6g} s")
    fall = measure.crossings(t, vd, 0.0, "fall")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise ValueError(f"vd has no falling crossing after {rise[0]:.6g} s")
    return {"rise": float(rise[0]), "fall": float(fall[0]), "between": float((rise[0] + fall[0]) / 2)}


def pulse_moves(reference, pulsed, centre, vdd, period):
    """Worst move of the buffers' edges (out, outb, both edges) and of the input crossing within the window of one pulse."""
    start, stop = centre - CM_BEFORE, centre + CM_AFTER
    found = {}
    for name, level in (("v(out)", vdd / 2), ("v(outb)", vdd / 2), ("vd", 0.0)):
        for table in (reference, pulsed):
            if name not in table:
                raise spice.SimulationError(f"the run wrote no {name}")
        worst = []
        for edge in ("rise", "fall"):
            _, moves = edge_moves(measure.crossings(reference["time"], reference[name], level, edge),
                                  measure.crossings(pulsed["time"], pulsed[name], level, edge), start, stop, period)
            worst.append(largest(moves))
        found[name] = largest(worst)
    return {"output": largest([found["v(out)"], found["v(outb)"]]), "input": found["vd"]}


def cm_case(corner, folder, workers=CM_WORKERS):
    """Runs of the 2.4 GHz drive with and without the common-mode pulse: the figures and the problems."""
    deck = (BENCHES / "phbuf.sp").read_text()
    params = dict(CM_PARAMS, cm_width=f"{CM_WIDTH:.4g}")

    def one(name, height, centre):
        run_params = dict(params, cm_height=f"{height:g}")
        if centre is not None:
            run_params["cm_centre"] = f"{centre:.12g}"
        spice.run(deck, folder / name, params=run_params, corner=corner, name="phbuf")
        return spice.read_table(folder / name / "phbuf.dat")

    reference = one("reference", 0.0, None)
    logged = spice.measures((folder / "reference" / "phbuf.log").read_text())
    if "tstart" not in logged:
        raise spice.SimulationError("the reference run printed no tstart")
    tstart = logged["tstart"]
    centres = placements(reference["time"], reference["vd"], tstart + CM_LEAD)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(one, name, CM_HEIGHT, centre) for name, centre in centres.items()}
        runs = {name: job.result() for name, job in jobs.items()}
    vdd = spice.corners()[corner]["vdd"]
    period = 1 / float(CM_PARAMS["freq"])
    figures, problems = {}, []
    for name, centre in centres.items():
        moved = pulse_moves(reference, runs[name], centre, vdd, period)
        figures[f"{name}_move_ps"] = 1e12 * moved["output"]
        figures[f"{name}_input_move_ps"] = 1e12 * moved["input"]
    worst = largest([figures[f"{name}_move_ps"] for name in centres])
    figures["worst_move_ps"] = worst
    figures["input_worst_move_ps"] = largest([figures[f"{name}_input_move_ps"] for name in centres])
    if abs(worst) > 1e12 * CM_LIMIT:
        problems.append(f"an edge moved by {worst:+.2f} ps under the common-mode pulse, limit {1e12 * CM_LIMIT:g} ps")
    return figures, problems


def run_case(case, deck, params, figures, stress, corner, folder):
    """One deck run: its figures by name, then the problems found."""
    text = (BENCHES / deck).read_text()
    devices = None
    if stress:
        devices = buffer_devices(cells_text(text))
        text, ports = stress_deck(text, devices)
    log = spice.run(text, folder / case, params=params, corner=corner, name=Path(deck).stem)
    found = spice.measures(log)
    results, problems = {}, []
    for name in figures:
        if name not in found:
            problems.append(f"no {name} in the log")
        else:
            results[name] = found[name]
    if stress:
        table = spice.read_table(folder / case / STRESS_TABLE)
        if "lv_worst_v" in stress:
            results["lv_worst_v"], results["vce_max_v"], results["vce_min_v"] = device_stress(table, devices, ports)
        if "lv_ramp_worst_v" in stress:
            if "bias_start" not in found:
                problems.append("no bias_start in the log")
            else:
                results["lv_ramp_worst_v"] = device_stress(table, devices, ports, stop=found["bias_start"])[0]
            results["lv_run_worst_v"] = device_stress(table, devices, ports)[0]
    return results, problems


def cells_text(deck_text):
    """The cells a run of the deck will include: sign-off's netlist when it sets one, else the blocks."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return spice.netlist(deck_text)


def main():
    parser = argparse.ArgumentParser(description="run the phbuf benches at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--only", action="append", default=[], help="run this case alone")
    parser.add_argument("--workers", type=int, default=CM_WORKERS, help="simultaneous runs of the common-mode case")
    args = parser.parse_args()
    corner = args.corner or spice.corner_name()
    folder = args.folder or spice.ROOT / "runs" / "phbuf" / corner
    known = [case[0] for case in CASES] + [CM_CASE]
    unknown = sorted(set(args.only) - set(known))
    if unknown:
        parser.error(f"no case {', '.join(unknown)}; the cases are {', '.join(known)}")

    failed = False
    for case, deck, params, figures, stress in CASES:
        if args.only and case not in args.only:
            continue
        start = child_cpu()
        try:
            results, problems = run_case(case, deck, params, figures, stress, corner, folder)
        except (spice.SimulationError, ValueError) as exc:
            print(f"{case}: FAILED: {exc}")
            failed = True
            continue
        for name, value in results.items():
            print(f"{case}.{name} = {value:.6g}")
        for problem in problems:
            print(f"{case}: FAILED: {problem}")
        failed |= bool(problems)
        print(f"{case}.cpu_s = {child_cpu() - start:.1f}")

    if not args.only or CM_CASE in args.only:
        start = child_cpu()
        try:
            results, problems = cm_case(corner, folder / CM_CASE, args.workers)
        except (spice.SimulationError, ValueError) as exc:
            print(f"{CM_CASE}: FAILED: {exc}")
            failed = True
        else:
            for name, value in results.items():
                print(f"{CM_CASE}.{name} = {value:+.3f}")
            for problem in problems:
                print(f"{CM_CASE}: FAILED: {problem}")
            failed |= bool(problems)
        print(f"{CM_CASE}.cpu_s = {child_cpu() - start:.1f}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
