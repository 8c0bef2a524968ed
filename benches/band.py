"""Band table of the ring at a corner: the bands that the band search visits for 2.4 and 1.8 GHz."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, refbuf_idle, ring_ramp, spice

DECK = Path(__file__).with_name("band.sp")
DIVIDER_DECK = Path(__file__).with_name("band_div.sp")
F_REF = 150e6
TARGETS = {"2g4": 16 * F_REF, "1g8": 12 * F_REF}
VCTL = (0.3, 0.6, 0.9)
BITS = 5
START = 0.5e-9
CYCLES = 3
# first guess of a code's frequency at tt, for the time step and run length only:
# about 3.1% slower a code from 3.3 GHz at code 0
TOP_GUESS = 3.3e9
CODE_RATIO = 1.031


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def frequency(t, v):
    """Mean frequency from both crossings of v after the start-up, whole periods only."""
    kept = t >= START
    edges = measure.crossings(t[kept], v[kept], 0.0, "both")
    if edges.size < 5:
        raise spice.SimulationError(f"{edges.size} crossings after start-up: the ring does not run")
    edges = edges[: edges.size - (edges.size + 1) % 2]
    return (edges.size - 1) / 2 / (edges[-1] - edges[0])


def control_lines(points):
    lines = []
    for k, vctl in enumerate(points):
        lines += [f"alter vctl dc={vctl:.4f}", "run",
                  f"wrdata band_{k}.dat v(s2p) v(s2n) v(s0p) i(vccring) i(vddring)"]
    return "\n".join(lines)


def run_band(code, points, corner, folder, idle=None):
    """Frequency, s0p swing and ring power of one code at each vctl of points.

    idle is the refbuf's recorded idle output (refbuf_idle.record) to replay in place of its
    transistors; None keeps them."""
    guess = TOP_GUESS / CODE_RATIO ** code
    step = 1 / (50 * 1.3 * guess)
    stop = START + (CYCLES + 1) / (0.7 * guess)
    text = refbuf_idle.replayed(DECK, idle).replace("* BAND_POINTS", control_lines(points))
    text = spice.set_params(text, {"band": code, "step": f"{step:.4g}", "stop": f"{stop:.4g}"})
    spice.run(text, folder, corner=corner, name="band")
    vcc = spice.corners()[corner]["params"]["vcc"]
    vdd = spice.corners()[corner]["vdd"]
    found = {"f": [], "swing": [], "power": []}
    for k in range(len(points)):
        table = spice.read_table(Path(folder) / f"band_{k}.dat")
        t = table["time"]
        found["f"].append(frequency(t, table["v(s2p)"] - table["v(s2n)"]))
        kept = t >= START
        found["swing"].append(float(np.ptp(table["v(s0p)"][kept])))
        supplies = [(table["i(vccring)"], vcc), (table["i(vddring)"], vdd)]
        found["power"].append(measure.mean_power(t, supplies, START, t[-1]))
    return found


def divider_counts(t, ring, div_clk, level, skip=1):
    """Ring cycles (rising crossings of ring) in each div_clk cycle after the first skip."""
    edges = measure.crossings(t, div_clk, level, "rise")[skip:]
    if edges.size < 4:
        raise spice.SimulationError(f"div_clk has {edges.size} rising edges after start-up, at least 4 needed")
    ring_edges = measure.crossings(t, ring, 0.0, "rise")
    return np.diff(np.searchsorted(ring_edges, edges))


def run_dividers(code, vctl, sel34, corner, folder, periods=4, idle=None):
    """Ring cycles a div_clk cycle with the ring at one code and vctl, divide by 16 or 12; idle as for run_band."""
    n = 16 if sel34 else 12
    guess = TOP_GUESS / CODE_RATIO ** code
    step = 1 / (50 * 1.3 * guess)
    stop = START + (periods + 2) * n / (0.8 * guess)
    params = {"band": code, "vctl": f"{vctl:.4f}", "sel34": sel34, "step": f"{step:.4g}", "stop": f"{stop:.4g}"}
    spice.run(refbuf_idle.replayed(DIVIDER_DECK, idle), folder, params=params, corner=corner, name="band_div")
    table = spice.read_table(Path(folder) / "band_div.dat")
    vdd = spice.corners()[corner]["vdd"]
    counts = divider_counts(table["time"], table["v(s2p)"] - table["v(s2n)"], table["v(div_clk)"], vdd / 2)
    return n, counts


def margin_pct(target, low, high):
    """Margin of target to the nearer edge of a band spanning low to high; negative outside."""
    return 100 * min(1 - low / target, high / target - 1)


def search(target, vmid, measure_mid, measure_curve):
    """Band search as the logic runs it: MSB first on the frequency at mid-range vctl (higher
    codes are slower), then the final code and its neighbours at mid-range vctl, the nearest
    to target wins.

    measure_mid(code) gives the frequency at vmid, measure_curve(code) the curve over VCTL,
    read for the winner alone; returns (code, {code: curve}, codes visited in order)."""
    visited = []

    def mid(code):
        visited.append(code)
        return measure_mid(code)

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if mid(trial) >= target:
            code = trial
    candidates = [c for c in (code - 1, code, code + 1) if 0 <= c < 2 ** BITS]
    counted = {c: mid(c) for c in candidates}
    best = min(candidates, key=lambda c: abs(counted[c] - target))
    return best, {best: np.asarray(measure_curve(best), dtype=float)}, visited


def survey(corner, target, folder, mid_vctl=None, neighbours=True, idle=None):
    """The band search for target at the corner and the chosen band's curve, whether or not
    the band holds target: band, curve (Hz at VCTL), margin_pct (negative outside), holds,
    visited codes, and the tuning figures of the band where it holds target. With neighbours,
    the curves of the final candidate's neighbours are simulated too, for their span and
    their sign of K_ring. idle as for run_band."""
    folder = Path(folder)
    vmid = mid_vctl if mid_vctl is not None else spice.corners()[corner]["vdd"] / 2
    mids, full = {}, {}

    def measure_mid(code):
        if code not in mids:
            mids[code] = run_band(code, [vmid], corner, folder / f"mid{code:02d}", idle)["f"][0]
        return mids[code]

    def measure_curve(code):
        if code not in full:
            full[code] = run_band(code, VCTL, corner, folder / f"band{code:02d}", idle)
        return full[code]["f"]

    band, curves, visited = search(target, vmid, measure_mid, measure_curve)
    if neighbours:
        for code in (band - 1, band + 1):
            if 0 <= code < 2 ** BITS:
                curves[code] = np.asarray(measure_curve(code), dtype=float)
    curve = curves[band]
    if not np.all(np.diff(curve) > 0):
        # a band whose frequency falls with vctl turns every pump the wrong way
        raise spice.SimulationError(f"band {band}: tuning curve {curve} does not rise with vctl")
    found = {
        "band": band, "curve": curve.tolist(), "visited": visited,
        "margin_pct": margin_pct(target, curve[0], curve[-1]),
        "holds": bool(curve[0] < target < curve[-1]),
        "swing_v": min(full[band]["swing"]),
        "rising": {c: bool(np.all(np.diff(v) > 0)) for c, v in curves.items()},
        "span_pct": {c: 100 * (v[-1] - v[0]) / v[VCTL.index(0.6)] for c, v in curves.items()},
    }
    if found["holds"]:
        vctl = float(np.interp(target, curve, VCTL))
        k = int(np.clip(np.searchsorted(curve, target), 1, len(VCTL) - 1))
        found["vctl"] = vctl
        found["k_ring_hz_per_v"] = float((curve[k] - curve[k - 1]) / (VCTL[k] - VCTL[k - 1]))
        found["power_w"] = float(np.interp(vctl, VCTL, full[band]["power"]))
    return found


def idle_refbuf(corner, folder, mid_vctl=None):
    """The refbuf's idle output at the corner, recorded with the ring at the search's first code."""
    vmid = mid_vctl if mid_vctl is not None else spice.corners()[corner]["vdd"] / 2
    return refbuf_idle.record(corner, 2 ** (BITS - 1), vmid, Path(folder) / "refbuf")


def preset(corner, target, folder, mid_vctl=None):
    """Band and vctl for target at the corner, as the band search leaves them.

    Returns band, vctl (target on the band's curve), k_ring_hz_per_v there, margin_pct,
    curve (Hz at VCTL), visited codes and the ring power at the target; raises where no
    band holds target. Only the chosen band's whole curve is simulated, with the refbuf's
    idle output replayed."""
    idle = idle_refbuf(corner, folder, mid_vctl)
    found = survey(corner, target, folder, mid_vctl, neighbours=False, idle=idle)
    if not found["holds"]:
        curve = found["curve"]
        raise spice.SimulationError(f"band {found['band']} spans {curve[0]:.4g} to {curve[-1]:.4g} Hz, not {target:.4g}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--refbuf", choices=("replayed", "transistors"), default="replayed",
                        help="the idle refbuf as its recorded output, or as its transistors for a comparison")
    args = parser.parse_args(argv)
    spice.yield_to_loop()
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"band.{args.corner}"))
    start = cpu_seconds()

    # the dividers at the fastest setting the band search can reach, in both modes
    with ThreadPoolExecutor(max_workers=len(TARGETS) + 2) as pool:
        ramp = pool.submit(ring_ramp.check, args.corner, folder / "ramp")
        idle = idle_refbuf(args.corner, folder) if args.refbuf == "replayed" else None
        jobs = {name: pool.submit(survey, args.corner, target, folder / name, idle=idle)
                for name, target in TARGETS.items()}
        dividers = {sel34: pool.submit(run_dividers, 0, VCTL[-1], sel34, args.corner, folder / f"div{sel34}", idle=idle)
                    for sel34 in (1, 0)}
        found = {name: job.result() for name, job in jobs.items()}
        divided = {sel34: job.result() for sel34, job in dividers.items()}
        ramp = ramp.result()

    for line in ramp:
        print(line)
    if idle is None:
        print("the idle refbuf is simulated as its transistors")
    else:
        refbuf_idle.report(idle)

    for sel34, (n, counts) in divided.items():
        print(f"divide by {n} at band 0, vctl {VCTL[-1]} V: {' '.join(str(c) for c in counts)} ring cycles a div_clk cycle")
        print(f"divider_{n}_top_ok = {int(np.all(counts == n))}")
    if not all(np.all(counts == n) for n, counts in divided.values()):
        raise spice.SimulationError("the feedback divider miscounts at the top band")

    for name, result in found.items():
        print(f"{name}: visited {' '.join(str(c) for c in result['visited'])}")
        print(f"{name}: band {result['band']} from {result['curve'][0] / 1e9:.4f} to {result['curve'][-1] / 1e9:.4f} GHz")
        print(f"band_{name} = {result['band']}")
        print(f"margin_{name}_pct = {result['margin_pct']:.2f}")
        if result["holds"]:
            print(f"vctl_{name}_v = {result['vctl']:.4f}")
            print(f"k_ring_{name}_mhz_per_v = {result['k_ring_hz_per_v'] / 1e6:.1f}")
        else:
            print(f"{name}: no band holds {TARGETS[name] / 1e9:.2f} GHz; the nearest is band {result['band']}")
        print(f"span_{name}_min_pct = {min(result['span_pct'].values()):.2f}")
        print(f"swing_{name}_v = {result['swing_v']:.3f}")
        print(f"rising_{name}_bands = {sum(result['rising'].values())}")
    if found["2g4"]["holds"]:
        print(f"ring_power_2g4_mw = {found['2g4']['power_w'] * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        print(f"band bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
