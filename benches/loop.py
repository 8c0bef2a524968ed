"""The loop at one corner as two runs: settling on a behavioural ring, then ten reference cycles on transistors."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import band as band_bench
from benches import kicks, loop_kicks, loop_ring, loop_settle, loop_transistor, refbuf, spice
from benches.loop_settle import (EDGE, F_REF, FIRST_EDGE, REST_HIGH_PPM, REST_LOW_PPM, SETTLE_CYCLES,
                                 SETTLE_OFFSET_PPM, SETTLE_PHASE_ERROR, cpu_seconds)
from model import cycle_map

MODES = {"2g4": {"n": 16, "sel34": 1}, "1g8": {"n": 12, "sel34": 0}}
# gain for the first vctl estimate when the band and vctl are given by hand
K_RING_GUESS = 700e6
# The kicks window holds the rest search's ramp and a settling run started 120 ppm beyond
# either end of it, whichever side the run takes.
WINDOW_OFFSETS_PPM = tuple(np.linspace(REST_LOW_PPM - SETTLE_OFFSET_PPM, REST_HIGH_PPM + SETTLE_OFFSET_PPM, 5))
WINDOW_MARGIN = 10 / 360
# the kicks come first in the bench's chain of runs, so they take four cores
KICK_WORKERS = 4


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


def side_text(side, to_plus, to_minus, plus, minus):
    edge, other = ("plus", "minus") if side > 0 else ("minus", "plus")
    near, far = (to_plus, to_minus) if side > 0 else (to_minus, to_plus)
    where = "below" if side > 0 else "above"
    value = plus if side > 0 else -minus
    return (f"{where} the rest point, towards the map's {edge} edge ({100 * value:+.3f}%), which lies "
            f"{100 * near:.3f}% from the rest point against {100 * far:.3f}% for the {other} edge")


def block_runs(args, cpu):
    """Band preset, tuning, pw choice and kicks at the corner: everything the loop runs are built from."""
    mode = MODES[args.mode]
    n = mode["n"]
    target = n * F_REF
    corner = args.corner
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"loop_{args.mode}.{corner}"))
    vdd = spice.corners()[corner]["vdd"]

    # The pw sweep needs no preset, so it runs beside the band search and the tuning; the
    # three share one CPU figure.
    start = cpu_seconds()
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweep = pool.submit(refbuf.sweep, corner, folder / "refbuf", 4)
        if args.band is None or args.vctl is None:
            preset = band_bench.preset(corner, target, folder / "preset")
        else:
            preset = {"band": args.band, "vctl": args.vctl, "k_ring_hz_per_v": K_RING_GUESS}
        print(f"preset_band = {preset['band']}")
        print(f"preset_vctl_v = {preset['vctl']:.4f}")
        print(f"preset_k_ring_mhz_per_v = {preset['k_ring_hz_per_v'] / 1e6:.1f}")

        curve, shape, first = loop_ring.tune(corner, preset["band"], preset["vctl"], preset["k_ring_hz_per_v"],
                                             target, folder / "tune")
        print(f"tune_f_preset_ghz = {first['f'] / 1e9:.6f}")
        print(f"tune_f_mid_ghz = {curve['f0'] / 1e9:.6f}")
        print(f"tune_k_ring_mhz_per_v = {curve['k1'] / 1e6:.1f}")
        print(f"tune_swing_v = {shape['swing']:.4f}")
        widths = sweep.result()
    pw = loop_ring.choose_pw(widths, 1e12 / target)
    cpu["preset_tune_refbuf"] = cpu_seconds() - start
    print(f"pw_code = {pw}")
    print(f"pw_width_ps = {widths[pw]['width_p_ps']:.1f}")

    # The first round of kicks gives the stable zero and the window that the runs pass through;
    # the filling rounds cover the whole cycle coarsely and the window finely.
    def window_for(curve, margin=WINDOW_MARGIN):
        return loop_kicks.settling_window(curve, n, WINDOW_OFFSETS_PPM, SETTLE_PHASE_ERROR, SETTLE_CYCLES, margin)

    start = cpu_seconds()
    drive = kicks.record_drive(corner, preset["band"], preset["vctl"], pw, folder / "kicks")
    cpu["kicks_drive"] = cpu_seconds() - start
    start = cpu_seconds()
    scan = loop_kicks.scan(corner, preset["band"], preset["vctl"], pw, folder / "kicks", window_for,
                           workers=KICK_WORKERS, drive=drive)
    cpu["kicks_first"] = scan["first_cpu_s"]
    cpu["kicks_fill"] = cpu_seconds() - start - scan["first_cpu_s"]
    window = scan["window"]
    table, correction = loop_ring.correction_table(scan["phase"], scan["shift"])
    print(f"kicks_simulated = {scan['kicks']}")
    print(f"kicks_first_simulated = {scan['first_kicks']}")
    print(f"kicks_first_phases = {scan['first_phases']}")
    print(f"kicks_phases = {scan['phase'].size}")
    print(f"kicks_largest_gap_deg = {360 * scan['largest_gap']:.2f}")
    print(f"kicks_pulse_width_ps = {scan['pulse_width_s'] * 1e12:.1f}")
    print(f"kicks window: {360 * window[0]:.1f} to {360 * window[1]:.1f} degrees, around the first round's "
          f"stable zero at {360 * scan['zero']:.1f} degrees")
    print(f"kicks_window_low_deg = {360 * window[0]:.1f}")
    print(f"kicks_window_high_deg = {360 * window[1]:.1f}")
    print(f"kicks_window_phases = {scan['window_phases']}")
    print(f"kicks_window_largest_gap_deg = {360 * scan['window_gap']:.2f}")
    _, inner = window_for(correction, margin=0.0)
    if not loop_kicks.covers(window, inner):
        raise spice.SimulationError(f"on the filled curve the runs pass through {360 * inner[0]:.1f} to "
                                    f"{360 * inner[1]:.1f} degrees, beyond the kicks window")

    zeros, betas = loop_kicks.window_zeros(correction, window)
    for k, (phi, beta) in enumerate(zip(zeros, betas)):
        print(f"kicks_zero_{k}_deg = {360 * phi:.1f}")
        print(f"kicks_beta_{k} = {beta:.3f}")

    # Extremes and edges need the whole cycle, so they rest on the coarse phases outside the
    # window; they choose the settling run's side and are not read elsewhere.
    print(f"kicks_c_max_deg = {360 * correction.c_max:.2f}")
    print(f"kicks_c_min_deg = {360 * correction.c_min:.2f}")
    try:
        minus, plus = cycle_map.locking_range(correction, n)
    except ValueError as exc:
        raise spice.SimulationError(f"the kicks give no locking range: {exc}") from exc
    print(f"map_minus_pct = {100 * minus:.3f}")
    print(f"map_plus_pct = {100 * plus:.3f}")

    # The sampler times s3 and reads its polarity on s1, so the behavioural ring places those
    # two crossings where the kicks measured them at the zero.
    zero = loop_kicks.window_point(0.0, correction, n, window)
    if zero is None:
        raise spice.SimulationError("the kicks give no stable lock inside their window at N f_ref")
    taps = kicks.tap_gains(scan["single_phase"], scan["taps"], zero[0], scan["ring_period_s"])
    for k, tap in enumerate(taps):
        print(f"kicks_tap_s{k}_ps = {tap['time_s'] * 1e12:.2f}")
        print(f"kicks_tap_s{k}_gain = {tap['gain']:.3f}")
    shape, moves = loop_ring.placed_offsets(shape, taps, zero[0], target)
    for k, move in moves.items():
        print(f"model_s{k}_moved_ps = {move * 1e12:+.2f}")
    setup = {
        "corner": corner, "mode": args.mode, "n": n, "sel34": mode["sel34"], "target": target, "vdd": vdd,
        "vcc": spice.corners()[corner]["params"]["vcc"], "band": preset["band"], "pw": pw, "curve": curve,
        "s2_offset": shape["offsets"][2], "rest": target, "pulse_delay": scan["pulse_delay_s"] - EDGE / 2,
        "window": window,
    }
    setup["model"] = loop_ring.model_text(curve, shape, table, window, scan["pulse_width_s"], vdd, setup["vcc"],
                                          target, FIRST_EDGE + EDGE / 2 + setup["pulse_delay"])
    return {"setup": setup, "correction": correction, "minus": minus, "plus": plus, "folder": folder, "scan": scan}


def loop_runs(context, cpu, transistor_run=True):
    """CAL and the rest search, the settling run with its locked cycles, and the transistor run."""
    setup, correction, folder = context["setup"], context["correction"], context["folder"]
    minus, plus = context["minus"], context["plus"]
    corner, n, target, vdd, window = setup["corner"], setup["n"], setup["target"], setup["vdd"], setup["window"]
    curve = setup["curve"]

    # CAL's search and the rest search, with the ring free-running at N f_ref
    start = cpu_seconds()
    zero = loop_kicks.window_point(0.0, correction, n, window)
    search, readings, table_cal = loop_settle.cal_and_rest(folder / "cal", setup, zero[0], corner=corner)
    cpu["cal_rest"] = cpu_seconds() - start
    for reading in readings:
        if reading["kind"] == "cal":
            print(f"cal reading in cycle {reading['cycle']}: code {reading['code']}, early {reading['early']}, "
                  f"timed {reading['timed']}")
    print(f"cal_readings = {sum(r['kind'] == 'cal' for r in readings)}")
    print(f"cal_outcome: {search.end}")
    for miss in search.misses:
        print(f"cal miss: {miss}")
    if search.end != "found":
        raise spice.SimulationError(f"CAL's search in the settling deck ended in {search.end}")
    setup["dly"] = search.final
    print(f"dly_code = {search.final}")

    turn = loop_settle.find_rest(table_cal, readings, correction, n, vdd, window)
    if turn is None:
        print(f"rest: no single turn from early to late decisions from {loop_settle.REST_HIGH_PPM:+.0f} to "
              f"{loop_settle.REST_LOW_PPM:+.0f} ppm, so the settling run starts around N f_ref")
        print("rest_found = 0")
    else:
        rest = setup["rest"] = target / (1 + turn["delta"])
        print("rest_found = 1")
        print(f"rest_phase_deg = {360 * turn['phase']:.2f}")
        print(f"rest_phase_step_deg = {turn['step_deg']:.3f}")
        print(f"rest_ppm = {(rest / target - 1) * 1e6:.1f}")
        print(f"rest_between_ppm: {turn['ppm_between'][0]:+.0f} and {turn['ppm_between'][1]:+.0f}")
    rest = setup["rest"]

    # one settling run, from the side of the edge nearer the rest point, then 40 locked cycles
    side, to_plus, to_minus = loop_settle.nearer_side(rest, target, minus, plus)
    offset = -side * SETTLE_OFFSET_PPM
    print(f"settle_side: {side_text(side, to_plus, to_minus, plus, minus)}")
    print(f"settle_offset_ppm = {offset:+.0f}")
    vctl = loop_ring.vctl_for(curve, rest * (1 + offset * 1e-6))
    delta = target / loop_ring.free_frequency(curve, vctl) - 1
    found = loop_kicks.window_point(delta, correction, n, window)
    if found is None:
        raise spice.SimulationError(f"the kicks give no stable lock inside their window {offset:+.0f} ppm from the "
                                    "rest point")
    phase_start = found[0] + SETTLE_PHASE_ERROR
    if not loop_kicks.in_window(phase_start, window):
        raise spice.SimulationError(f"the settling run's start at {360 * (phase_start % 1.0):.1f} degrees lies "
                                    "outside the kicks window")
    ignored = loop_settle.ignored_cycles(correction, n, delta, target / rest - 1, phase_start, window, SETTLE_CYCLES)

    # The transistor run starts from the settling run's state at its verdict, so it runs
    # beside the settling run's 40 locked cycles.
    pool = ThreadPoolExecutor(max_workers=1)
    started = {}

    def start_transistor(verdict):
        started["setup"] = dict(setup, pulse_delay=verdict["pulse_delay_s"])
        probe = loop_transistor.transistor_text(started["setup"], verdict["vctl_end_v"], verdict["vc1_end_v"],
                                                2 * loop_transistor.TRANSISTOR_FIRST_EDGE, loop_transistor.PROBE_STOP)
        started["job"] = pool.submit(loop_transistor.run_transistor, folder / "transistor", probe, started["setup"],
                                     verdict, correction)

    start = cpu_seconds()
    with pool:
        settled, held, _ = loop_settle.run_settle(folder / "settle", setup, vctl, phase_start, ignored,
                                                  corner=corner,
                                                  on_verdict=start_transistor if transistor_run else None,
                                                  locked_cycles=None if transistor_run else 0)
        reasons = settled.pop("reasons")
        for key, value in settled.items():
            printed(f"settle_{key}", value)
        for reason in reasons:
            print(f"settle not locked: {reason}")
        if not transistor_run:
            cpu["settle"] = cpu_seconds() - start
            return settled, held, None
        for key, value in held.items():
            printed(f"held_{key}", value)
        if not held["locked"]:
            print("held cycles not locked: the 40 cycles after the verdict lose the phase or an edge")
        transistor, _ = started["job"].result()
    # the two runs overlap, so their CPU is given together
    cpu["settle_transistor"] = cpu_seconds() - start
    for key, value in transistor.items():
        printed(f"transistor_{key}", value)

    return settled, held, transistor


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--mode", choices=sorted(MODES), default="2g4")
    parser.add_argument("--band", type=int, default=None, help="preset band; with --vctl, in place of the band search")
    parser.add_argument("--vctl", type=float, default=None, help="preset vctl")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--settle-only", action="store_true", help="stop at the settling run's verdict")
    args = parser.parse_args(argv)
    cpu = {}
    context = block_runs(args, cpu)
    settled, held, transistor = loop_runs(context, cpu, transistor_run=not args.settle_only)
    if transistor is None:
        print(f"settle_verdict = {settled['locked']}")
        loop_settle.print_cpu(cpu, total=False)
        return 0
    print(f"locked = {int(settled['locked'] and held['locked'] and transistor['locked'])}")
    # the row is the lock run's: cycles held by injection after a settling run that is not
    # locked are not the tracking loop's lock
    if settled["locked"] and held["locked"]:
        print(f"freq_err_ppm = {held['freq_err_ppm']:.6g}")
    else:
        print("freq_err_ppm: not printed, since the settling run or its held cycles are not locked")
    print(f"power_mw = {transistor['power_mw']:.6g}")
    print(f"step_err_pct = {transistor['step_err_pct']:.6g}")
    loop_settle.print_cpu(cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, RuntimeError, ImportError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
