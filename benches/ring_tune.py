"""Band table of the ring: free-running frequency of s0 at vctl 0.3, 0.6 and 0.9 V per band code."""

import argparse
import resource
from pathlib import Path

import numpy as np

from benches import measure, spice

DECK = Path(__file__).with_name("ring_tune.sp")
VCTL = (0.3, 0.6, 0.9)
TARGETS = {"2g4": 2.4e9, "1g8": 1.8e9}
START = 0.5e-9
CYCLES = 3.0


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def frequency(table):
    """Mean frequency from both crossings of s0p - s0n after the start-up."""
    t = table["time"]
    kept = t >= START
    edges = measure.crossings(t[kept], (table["v(s0p)"] - table["v(s0n)"])[kept], 0.0, "both")
    if edges.size < 5:
        raise spice.SimulationError(f"s0 has {edges.size} crossings after start-up, the ring does not run")
    # whole periods only, so that an uneven duty cycle cannot bias the mean
    edges = edges[: edges.size - (edges.size + 1) % 2]
    return (edges.size - 1) / 2 / (edges[-1] - edges[0])


def run_band(code, corner, folder, step, period):
    """Frequencies, s0p swing and ring supply power of one band code at each vctl."""
    stop = START + (CYCLES + 1) * period
    params = {"band": code, "step": f"{step:.4g}", "stop": f"{stop:.4g}"}
    log = spice.run(DECK, folder, params=params, corner=corner, name="ring_tune")
    vcc = spice.corners()[corner]["params"]["vcc"]
    vdd = spice.corners()[corner]["vdd"]
    result = {"f": [], "swing": [], "power": []}
    for k in range(len(VCTL)):
        table = spice.read_table(Path(folder) / f"ring_tune_{k}.dat")
        t = table["time"]
        result["f"].append(frequency(table))
        kept = t >= START
        result["swing"].append(float(np.ptp(table["v(s0p)"][kept])))
        supplies = [(table["i(vccring)"], vcc), (table["i(vddring)"], vdd)]
        result["power"].append(measure.mean_power(t, supplies, START, t[-1]))
    result["dummy_power"] = spice.measures(log)["dummy_tails"] * vcc
    return result


def margin(target, low, high):
    """Margin in percent of the target to the nearer band edge; negative outside the band."""
    return 100 * min(1 - low / target, high / target - 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--codes", default="0-31", help="band codes, e.g. 0-31 or 5,6,7")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args()

    codes = []
    for part in args.codes.split(","):
        first, _, last = part.partition("-")
        codes.extend(range(int(first), int(last or first) + 1))
    folder = args.folder or spice.ROOT / "runs" / "ring" / f"tune.{args.corner}"

    # a faster code sets the next one's step and length: codes run from fast to slow,
    # about 4% slower a code
    fastest, slowest, previous = 3.6e9, 2.8e9, 0
    bands = {}
    print("band  f(0.3 V)  f(0.6 V)  f(0.9 V)  GHz    span %  swing V  cpu s")
    for code in sorted(codes):
        start = cpu_seconds()
        period = (1 + 0.04 * (code - previous)) / slowest
        band = run_band(code, args.corner, folder / f"band{code:02d}", 1 / (50 * fastest), period)
        band["cpu"] = cpu_seconds() - start
        bands[code] = band
        low, mid, high = band["f"]
        band["span"] = 100 * (high - low) / mid
        fastest, slowest, previous = high, low, code
        print(f"{code:4d}  {low / 1e9:8.4f}  {mid / 1e9:8.4f}  {high / 1e9:8.4f}  {band['span']:12.2f}"
              f"  {min(band['swing']):7.3f}  {band['cpu']:5.1f}")

    for code, band in bands.items():
        low, mid, high = band["f"]
        print(f"f_low_{code:02d}_ghz = {low / 1e9:.4f}")
        print(f"f_mid_{code:02d}_ghz = {mid / 1e9:.4f}")
        print(f"f_high_{code:02d}_ghz = {high / 1e9:.4f}")
        print(f"span_{code:02d}_pct = {band['span']:.2f}")
        print(f"k_ring_{code:02d}_mhz_per_v = {(high - low) / (VCTL[2] - VCTL[0]) / 1e6:.1f}")

    slopes = [np.diff(band["f"]) for band in bands.values()]
    print(f"bands = {len(bands)}")
    print(f"k_ring_positive_bands = {sum(bool(np.all(s > 0)) for s in slopes)}")
    print(f"span_min_pct = {min(band['span'] for band in bands.values()):.2f}")
    print(f"swing_min_v = {min(min(band['swing']) for band in bands.values()):.3f}")
    print(f"f_top_ghz = {max(band['f'][2] for band in bands.values()) / 1e9:.4f}")
    print(f"f_bottom_ghz = {min(band['f'][0] for band in bands.values()) / 1e9:.4f}")

    for name, target in TARGETS.items():
        scored = {code: margin(target, band["f"][0], band["f"][2]) for code, band in bands.items()}
        best = max(scored, key=scored.get)
        low, mid, high = bands[best]["f"]
        print(f"band_{name} = {best}")
        print(f"band_margin_{name}_pct = {scored[best]:.2f}")
        print(f"k_ring_{name}_low_mhz_per_v = {(mid - low) / (VCTL[1] - VCTL[0]) / 1e6:.1f}")
        print(f"k_ring_{name}_high_mhz_per_v = {(high - mid) / (VCTL[2] - VCTL[1]) / 1e6:.1f}")
        total, dummy = bands[best]["power"][1], bands[best]["dummy_power"]
        print(f"power_ring_{name}_mw = {(total - dummy) * 1e3:.3f}")
        print(f"power_dummy_taps_{name}_mw = {dummy * 1e3:.3f}")
    print(f"cpu_s = {sum(band['cpu'] for band in bands.values()):.1f}")


if __name__ == "__main__":
    main()
