"""phbuf benches at one corner: ring and divider drive, input load, supply ramp."""

import argparse
import resource
import sys
from pathlib import Path

from benches import spice

BENCHES = Path(__file__).resolve().parent

DRIVE = ["delay_rise_ps", "delay_fall_ps", "delay_skew_ps", "duty_pct", "edge_rise_ps",
         "edge_fall_ps", "power_vcc_mw", "power_vdd_mw", "power_mw", "in_swing_v", "lv_worst_v",
         "preamp_vce_max", "preamp_vce_min"]

# case name, deck, parameters, figures printed
CASES = [
    ("ring_2g4", "phbuf.sp", {"freq": "2.4e9", "sine": "1", "cnode": "100f"}, DRIVE),
    ("ring_1g8", "phbuf.sp", {"freq": "1.8e9", "sine": "1", "cnode": "133f"}, DRIVE),
    ("div_600m", "phbuf.sp", {"freq": "0.6e9", "sine": "0", "cnode": "60f"}, DRIVE),
    ("input", "phbuf_cin.sp", {}, ["cin_high_ff", "cin_low_ff"]),
    ("ramp_disabled", "phbuf_ramp.sp", {"enable_first": "0"},
     ["lv_ramp_worst_v", "lv_run_worst_v", "idle_vdd_ua", "idle_vcc_ua"]),
    ("ramp_enabled", "phbuf_ramp.sp", {"enable_first": "1"},
     ["lv_ramp_worst_v", "lv_run_worst_v"]),
]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="run the phbuf benches at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--only", action="append", default=[], help="run this case alone")
    args = parser.parse_args()
    corner = args.corner or spice.corner_name()
    folder = args.folder or spice.ROOT / "runs" / "phbuf" / corner

    failed = False
    for case, deck, params, figures in CASES:
        if args.only and case not in args.only:
            continue
        start = child_cpu()
        try:
            log = spice.run(BENCHES / deck, folder / case, params=params, corner=corner, name=Path(deck).stem)
        except spice.SimulationError as exc:
            print(f"{case}: FAILED: {exc}")
            failed = True
            continue
        found = spice.measures(log)
        for name in figures:
            if name not in found:
                print(f"{case}: FAILED: no {name} in the log")
                failed = True
                continue
            print(f"{case}.{name} = {found[name]:.6g}")
        print(f"{case}.cpu_s = {child_cpu() - start:.1f}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
