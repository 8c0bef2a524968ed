"""The model bench's ISF, stage noise and supply runs with the idle refbuf as transistors and replayed."""

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import measure, model_bench as bench, refbuf_idle, spice

ISF_FIGURES = ("isf_max_cycles_per_fc", "rj_ring_white_ps", "rj_ring_free_ps", "rj_ring_ps")
DRAWS = 200
SEED = 7


def frequency_resolution(t, v, start):
    """One standard error of ring_frequency's reading in Hz, from the scatter of the periods it spans.

    The reading is the crossings counted over their span, so it carries the errors of the
    first and last crossing; each period carries two such errors as well."""
    t = np.asarray(t, dtype=float)
    kept = t >= start
    _, periods = measure.periods(t[kept], np.asarray(v, dtype=float)[kept])
    if periods.size < 3:
        raise ValueError(f"{periods.size} periods after {start:g} s, at least three needed")
    frequency = periods.size / periods.sum()
    return float(frequency * np.std(periods, ddof=1) / periods.sum())


def kick_resolution(t, v, start, fit):
    """One standard error of a kick's shift in cycles: two lines, each the mean of `fit` crossings
    at the free-running period, from the crossings' scatter."""
    t = np.asarray(t, dtype=float)
    kept = t >= start
    _, periods = measure.periods(t[kept], np.asarray(v, dtype=float)[kept])
    if periods.size < 3:
        raise ValueError(f"{periods.size} periods after {start:g} s, at least three needed")
    # a crossing's error is the periods' scatter over root 2, and the two lines add in power
    return float(np.std(periods, ddof=1) / np.mean(periods) / np.sqrt(fit))


def isf_spread(isf, stage, supplies, beta, kick, draws=DRAWS, seed=SEED):
    """Standard deviation of each ISF figure over `draws` copies of the ISF, each kick moved by an
    independent normal error of `kick` (cycles per coulomb)."""
    rng = np.random.default_rng(seed)
    found = {name: [] for name in ISF_FIGURES}
    for _ in range(draws):
        moved = dict(isf, isf=isf["isf"] + rng.normal(0.0, kick, isf["isf"].size))
        figures = bench.noise_figures(moved, stage, supplies, beta)
        for name in ISF_FIGURES:
            found[name].append(figures[name])
    return {name: float(np.std(values, ddof=1)) for name, values in found.items()}


def run(corner, band, vctl, beta, folder, idle):
    """(figures, resolutions, cpu by run) of the ISF, noise and supply runs, the refbuf replayed from idle or not."""
    folder = Path(folder)
    cpu = {}
    start = bench.cpu_seconds()
    isf = bench.run_isf(corner, band, vctl, folder / "isf", idle)
    cpu["isf"] = bench.cpu_seconds() - start
    stage = bench.run_noise(corner, band, vctl, isf["bias"], folder / "noise")
    cpu["noise"] = bench.cpu_seconds() - start - cpu["isf"]
    supplies = bench.run_supply(corner, band, vctl, folder / "supply", idle)
    cpu["supply"] = bench.cpu_seconds() - start - cpu["isf"] - cpu["noise"]
    figures = bench.noise_figures(isf, stage, supplies, beta)

    # resolutions: the crossings' scatter in each free-running stretch, carried into each figure
    table = spice.read_table(folder / "isf" / "model_isf.dat")
    free = table["time"] < bench.kick_centres()[0]
    t, s3 = table["time"][free], (table["v(s3p)"] - table["v(s3n)"])[free]
    resolution = {"isf_ring_ghz": frequency_resolution(t, s3, bench.SUPPLY_START) / 1e9}
    kick = kick_resolution(t, s3, bench.SUPPLY_START, bench.ISF_FIT) / bench.ISF_CHARGE
    resolution.update(isf_spread(isf, stage, supplies, beta, kick))
    spread = {}
    for k, name in enumerate(("nominal", "vcc", "vdd")):
        supply = spice.read_table(folder / "supply" / f"supply_{k}.dat")
        spread[name] = frequency_resolution(supply["time"], supply["v(s2p)"] - supply["v(s2n)"], bench.SUPPLY_START)
    resolution["supply_ring_ghz"] = spread["nominal"] / 1e9
    for name in ("vcc", "vdd"):
        both = np.hypot(spread[name], spread["nominal"]) / supplies["nominal"]
        sensitivity = f"{name}_sensitivity_ppm_per_mv"
        resolution[sensitivity] = both * 1e6 / (bench.SUPPLY_STEP * 1e3)
        resolution[f"supply_jitter_{name}_ps"] = figures[f"supply_jitter_{name}_ps"] * resolution[sensitivity] / abs(
            figures[sensitivity])
    worst = "vcc" if figures["supply_jitter_ps"] == figures["supply_jitter_vcc_ps"] else "vdd"
    resolution["supply_jitter_ps"] = resolution[f"supply_jitter_{worst}_ps"]
    return figures, resolution, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl", type=float, required=True)
    parser.add_argument("--beta", type=float, required=True, help="the injection's beta, from a model bench run")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "runs" / f"model_replay.{args.corner}"

    start = bench.cpu_seconds()
    idle = refbuf_idle.record(args.corner, args.band, args.vctl, folder / "refbuf")
    recorded = bench.cpu_seconds() - start
    refbuf_idle.report(idle)
    print(f"cpu_record_s = {recorded:.1f}")
    full, resolution, full_cpu = run(args.corner, args.band, args.vctl, args.beta, folder / "full", None)
    replay, replay_resolution, replay_cpu = run(args.corner, args.band, args.vctl, args.beta, folder / "replay", idle)

    print(f"band {args.band}, vctl {args.vctl:.4f} V, beta {args.beta:.3f} at {args.corner}: refbuf as transistors, then replayed")
    print("  figure                        transistors      replayed    difference  resolution")
    for name, form in bench.NOISE_FORMATS.items():
        spread = max(resolution.get(name, 0.0), replay_resolution.get(name, 0.0))
        note = f"{spread:12.3g}" if name in resolution else "           -"
        print(f"  {name:28s} {full[name]:13{form}} {replay[name]:13{form}} {replay[name] - full[name]:13.3g} {note}")
    for part in full_cpu:
        print(f"cpu_{part}_transistors_s = {full_cpu[part]:.1f}")
        print(f"cpu_{part}_replayed_s = {replay_cpu[part]:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        print(f"replay comparison failed: {exc}", file=sys.stderr)
        sys.exit(1)
