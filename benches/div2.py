"""div2 toggling sweep: runs benches/div2.sp over input frequency and bisects its edges."""

import argparse
from pathlib import Path

from benches import spice

DECK = Path(__file__).resolve().parent / "div2.sp"
POINTS_GHZ = (1.2, 1.8, 2.4, 3.0, 3.6)


def toggles(figures):
    return abs(figures["ratio1"] - 2.0) < 0.01 and abs(figures["ratio2"] - 4.0) < 0.02


def run_point(fin_ghz, corner, folder):
    """Figures of one input frequency, or None when an output stops toggling."""
    try:
        log = spice.run(DECK, folder / f"{fin_ghz:.4f}", params={"fin": f"{fin_ghz}e9"},
                        corner=corner, name="div2")
    except spice.SimulationError as exc:
        # a stuck output leaves its crossing measures empty; anything else is a real failure
        text = str(exc)
        if "measure" in text and "Timestep" not in text and "TRAN" not in text:
            return None
        raise
    figures = spice.measures(log)
    return figures if toggles(figures) else None


def bisect(good_ghz, bad_ghz, corner, folder, resolution):
    while abs(bad_ghz - good_ghz) > resolution * good_ghz:
        middle = (good_ghz * bad_ghz) ** 0.5
        if run_point(middle, corner, folder):
            good_ghz = middle
        else:
            bad_ghz = middle
    return good_ghz


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "runs" / "div" / "sweep")
    parser.add_argument("--points", type=float, nargs="*", default=POINTS_GHZ, help="input frequencies, GHz")
    parser.add_argument("--edges", action="store_true", help="also bisect the lowest and highest toggling input")
    parser.add_argument("--low", type=float, default=0.1, help="lowest input tried, GHz")
    parser.add_argument("--high", type=float, default=20.0, help="highest input tried, GHz")
    args = parser.parse_args()
    folder = args.folder / args.corner

    failed = 0
    for fin_ghz in args.points:
        figures = run_point(fin_ghz, args.corner, folder)
        name = f"f{fin_ghz:g}".replace(".", "p")
        if figures is None:
            failed += 1
            print(f"{name}_toggles = 0")
            continue
        print(f"{name}_toggles = 1")
        for key in ("ratio1", "ratio2", "div1_power_mw", "div2_power_mw", "clock1_swing",
                    "div1_high", "div1_low"):
            print(f"{name}_{key} = {figures[key]:.5g}")

    if args.edges:
        lowest, highest = min(args.points), max(args.points)
        if run_point(args.low, args.corner, folder):
            print(f"toggle_min_ghz_below = {args.low:g}")
        else:
            print(f"toggle_min_ghz = {bisect(lowest, args.low, args.corner, folder, 0.05):.4g}")
        if run_point(args.high, args.corner, folder):
            print(f"toggle_max_ghz_above = {args.high:g}")
        else:
            print(f"toggle_max_ghz = {bisect(highest, args.high, args.corner, folder, 0.03):.4g}")

    print(f"points_failed = {failed}")
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
