"""The loop bench: the whole transistor loop at one corner and mode in one session, and the model on its step."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import band as band_bench
from benches import kicks, loop_analysis, loop_session, loop_step, refbuf, spice
from benches.loop_session import F_REF, cpu_seconds

MODES = {"2g4": {"n": 16, "sel34": 1}, "1g8": {"n": 12, "sel34": 0}}
# the spur is a row of the slow corner at 2.4 GHz
SPUR_CORNERS = ("slow",)
SCAN_WORKERS = 2


def printed(name, value):
    if isinstance(value, str):
        print(f"{name}: {value}")
    elif np.ndim(value):
        print(f"{name}: {' '.join(f'{v:.4g}' for v in np.asarray(value, dtype=float))}")
    else:
        print(f"{name} = {value:.6g}")


def session_report(record):
    for reading in record.readings:
        if reading["kind"] == "cal":
            print(f"cal reading at edge {reading['edge']}: code {reading['code']}, early {reading['early']}, "
                  f"timed {reading['timed']}")
        else:
            print(f"rest reading at edge {reading['edge']}: {reading['ppm']:+.1f} ppm, early {reading['early']}, "
                  f"timed {reading['timed']}")


def write_transient(path, rows):
    """The session's pulses as CSV for the lock-transient plot (make lock-plot)."""
    keys = list(rows[0])
    lines = [",".join(keys)] + [",".join(f"{row[key]:.6g}" if isinstance(row[key], float) else str(row[key])
                                          for key in keys) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def step_figures(found, scan, n, gain):
    """The model against the session on the reference step, gated on the scan's zero lying at the session's lock."""
    phase, shift = scan
    zero = loop_step.local_zero(phase, shift, found["lock_phase_deg"] / 360)
    if zero is None:
        print("step comparison: the local scan's shift does not fall through zero, so no step_err_pct")
        return
    found["scan_zero_deg"] = 360 * (zero[0] % 1.0)
    found["scan_beta"] = zero[1]
    gap = (found["lock_phase_deg"] / 360 - zero[0] + 0.5) % 1.0 - 0.5
    found["scan_gap_deg"] = 360 * gap
    step = loop_session.STEP_DEGREES / 360
    before = found["step_before"]
    measured = found["step_response"][:loop_step.RESPONSE_CYCLES + 1]
    track = loop_step.tracking_fraction(gain, n * F_REF)
    try:
        model = loop_step.step_response(phase, shift, zero[0], before, step, n, measured.size - 1, track=track,
                                        offset=loop_session.TRACK_OFFSET_PPM * 1e-6, share=found["step_share"])
    except ValueError as exc:
        print(f"step comparison: {exc}, so no step_err_pct")
        return
    found["model_response_deg"] = 360 * (model - before)
    found["step_response_deg"] = 360 * measured
    error = loop_step.compare(measured, model - before, step)
    if abs(360 * gap) > loop_step.GATE_DEG:
        # the curve is not the session's where their zeros lie apart, so the row takes no figure
        print(f"step comparison: the session's lock phase lies {360 * gap:+.2f} degrees from the local scan's zero, "
              f"beyond {loop_step.GATE_DEG} degree, so no step_err_pct")
        found["step_err_outside_gate_pct"] = error
        return
    found["step_err_pct"] = error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--mode", choices=sorted(MODES), default="2g4")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    mode = MODES[args.mode]
    n, corner = mode["n"], args.corner
    target = n * F_REF
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"loop_{args.mode}.{corner}"))
    vdd = spice.corners()[corner]["vdd"]
    pw = refbuf.PW_DEFAULT[args.mode]
    cpu = {}

    # band search on the ring deck, which the session's free run then corrects
    start = cpu_seconds()
    preset = band_bench.preset(corner, target, folder / "preset")
    cpu["preset"] = cpu_seconds() - start
    print(f"preset_band = {preset['band']}")
    print(f"preset_vctl_v = {preset['vctl']:.5f}")
    print(f"preset_k_ring_mhz_per_v = {preset['k_ring_hz_per_v'] / 1e6:.1f}")
    print(f"pw_code = {pw}")
    k_ring = preset["k_ring_hz_per_v"]

    # the session, with the local kicks scan for the step beside it once CAL has found the lock phase
    plan = loop_session.Plan(n, spur=corner in SPUR_CORNERS and n == 16)
    pool = ThreadPoolExecutor(max_workers=1)
    drive = pool.submit(kicks.record_drive, corner, preset["band"], preset["vctl"], pw, folder / "kicks", None, None, n)
    jobs = {}

    def on_cal(table, record):
        found, _ = loop_analysis.analyse_cal(table, record, plan)
        print(f"cal_phase_deg = {found['cal_phase_deg']:.3f}", flush=True)
        jobs["scan"] = pool.submit(lambda: loop_step.local_scan(corner, preset["band"], preset["vctl"], pw,
                                                                 drive.result(), folder / "kicks",
                                                                 found["cal_phase_deg"] / 360, n, SCAN_WORKERS))

    # two probes of the whole deck's free run give its own gain and the session's hold for N f_ref
    before = cpu_seconds()
    first = preset["vctl"]
    f_first = loop_session.probe(folder / "probe", corner, plan, preset["band"], pw, mode["sel34"], vdd, first)
    print(f"probe_error_ppm = {(f_first / target - 1) * 1e6:.1f}", flush=True)
    second = loop_session.second_probe_hold(first, loop_session.corrected_hold(first, f_first, target, k_ring))
    f_second = loop_session.probe(folder / "probe_second", corner, plan, preset["band"], pw, mode["sel34"], vdd,
                                  second)
    gain = loop_session.whole_deck_gain((first, f_first), (second, f_second), k_ring)
    hold = loop_session.corrected_hold(second, f_second, target, gain)
    cpu["probe"] = cpu_seconds() - before
    print(f"probe_second_error_ppm = {(f_second / target - 1) * 1e6:.1f}")
    print(f"whole_deck_k_mhz_per_v = {gain / 1e6:.1f}")
    print(f"probe_hold_v = {hold:.5f}")

    before = cpu_seconds()
    with pool:
        table, record = loop_session.run(folder / "session", corner, plan, preset["band"], pw, mode["sel34"], vdd,
                                         hold, gain, on_cal=on_cal)
        session_report(record)
        found, reasons = loop_analysis.analyse(table, record, plan, gain)
        write_transient(folder / "transient.csv", loop_analysis.transient_rows(table, record, plan, found))
        scan, failed = None, None
        try:
            scan = jobs["scan"].result() if "scan" in jobs else None
        except (spice.SimulationError, ValueError) as exc:
            failed = exc
    cpu["session_and_scan"] = cpu_seconds() - before

    locked = not reasons
    for reason in reasons:
        print(f"not locked: {reason}")
    if scan is not None and "lock_phase_deg" in found:
        for phi, shift in sorted(zip(*scan)):
            print(f"scan kick at {360 * phi:.2f} degrees: shift {360 * shift:+.3f} degrees")
        step_figures(found, scan, n, gain)
    rows = ("freq_err_ppm", "power_mw", "spacing_err_ps", "step_err_pct", "spur_dbc")
    for key, value in found.items():
        if key in rows or key in ("duty_low_pct", "duty_high_pct", "lock_window"):
            continue
        printed(key, value)
    print(f"locked = {int(locked)}")

    # a row's figure is the lock run's; a session that is not locked prints it under another name
    for key in rows:
        if key in found:
            printed(key if locked else f"{key}_unlocked_session", found[key])
    for key in ("duty_low_pct", "duty_high_pct"):
        if key in found:
            printed("duty_pct" if locked else f"{key}_unlocked_session", found[key])
    for name, seconds in cpu.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    if failed is not None:
        raise spice.SimulationError(f"the local kicks scan failed: {failed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, RuntimeError, ImportError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
