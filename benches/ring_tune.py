"""Whole band table of the ring at a corner: free-running frequency at vctl 0.3, 0.6 and 0.9 V per code."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import band, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--codes", default="0-31", help="band codes, e.g. 0-31 or 5,6,7")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)

    codes = []
    for part in args.codes.split(","):
        first, _, last = part.partition("-")
        codes.extend(range(int(first), int(last or first) + 1))
    folder = args.folder or spice.ROOT / "runs" / f"tune.{args.corner}"
    start = band.cpu_seconds()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = {code: pool.submit(band.run_band, code, band.VCTL, args.corner, folder / f"band{code:02d}")
                for code in codes}
        curves = {code: job.result()["f"] for code, job in jobs.items()}

    for code, (low, mid, high) in sorted(curves.items()):
        print(f"f_low_{code:02d}_ghz = {low / 1e9:.4f}")
        print(f"f_mid_{code:02d}_ghz = {mid / 1e9:.4f}")
        print(f"f_high_{code:02d}_ghz = {high / 1e9:.4f}")
        print(f"span_{code:02d}_pct = {100 * (high - low) / mid:.2f}")
    rising = sum(bool(np.all(np.diff(curve) > 0)) for curve in curves.values())
    print(f"bands = {len(curves)}")
    print(f"k_ring_positive_bands = {rising}")
    for name, target in band.TARGETS.items():
        scored = {code: band.margin_pct(target, curve[0], curve[-1]) for code, curve in curves.items()}
        best = max(scored, key=scored.get)
        print(f"best_band_{name} = {best}")
        print(f"best_margin_{name}_pct = {scored[best]:.2f}")
    print(f"cpu_s = {band.cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    main()
