"""Locking range of the injected ring around 2.4 GHz: the kicks' prediction, then bisection with the lock judge."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import judge, kicks, measure, spice

N = kicks.N
TARGET = kicks.TARGET
FIRST = kicks.FIRST
CYCLES = 36
JUDGED = 20
# the first four runs sit this far inside and outside each predicted edge, as a fraction
# of the edge; one bisection step follows on each side
BRACKET = 0.25
WORKERS = 4
# exit code of a run whose simulations ran but whose search found no edge
NO_ANSWER = 3


class NoAnswer(RuntimeError):
    """The simulations ran, but the search found no answer."""


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def reference_pulse(f_ref, vdd):
    return f"vref refsrc 0 pulse(0 {vdd:.4g} {FIRST:.6g} 100p 100p {0.5 / f_ref - 100e-12:.6g} {1 / f_ref:.9g})\n"


def injected(setup, folder, f0, offset):
    """One injected run at N f_ref = f0 (1 + offset), judged on s2; the judge's verdict with runts."""
    f_ref = f0 * (1 + offset) / N
    vdd = spice.corners()[setup[0]]["vdd"]
    # the last pulse, under 1 ns after its edge, needs a crossing of s2 after it and two
    # cycles of s0 for its runts
    stop = FIRST + CYCLES / f_ref + 1e-9 + 3 / TARGET
    table = kicks.simulate(setup, folder, reference_pulse(f_ref, vdd), stop)
    t = table["time"]
    t_pulse = measure.crossings(t, table["v(inj_p)"], vdd / 2, "rise")
    verdict = judge.injected_run(t, table["s2"], t_pulse, N, judged=JUDGED, least=CYCLES)
    verdict["offset"] = offset
    verdict["runts"] = judge.runts(t, table["s0"], t_pulse[-JUDGED - 1], t[-1])
    return verdict


def describe(verdict):
    counts = verdict["counts"][-JUDGED:]
    text = (f"offset {100 * verdict['offset']:+.3f}%: {verdict['kind']}, spread {verdict['spread_deg']:.2f} deg, "
            f"coverage {verdict['coverage']:.2f}, counts {counts.min()} to {counts.max()}, "
            f"s0 runts {verdict['runts']}")
    if verdict["orbit"] is not None:
        text += f", orbit {verdict['orbit'][0]}:{verdict['orbit'][1]}"
    if verdict["kind"] == "lock":
        text += f", phase {verdict['phase_deg']:.1f} deg"
    return text


def next_offset(inner, outer, verdicts):
    """The one further run of a side: the midpoint of a bracket, else one step outwards or inwards."""
    locked_in, locked_out = verdicts[inner]["locked"], verdicts[outer]["locked"]
    if locked_in and not locked_out:
        return (inner + outer) / 2
    if locked_in and locked_out:
        return outer * (1 + 2 * BRACKET)
    if not locked_in and not locked_out:
        return inner * (1 - 2 * BRACKET)
    return None


def bracket(verdicts, side):
    """(last locked, first unlocked) magnitudes on one side, or None when no run pair brackets an edge."""
    offsets = sorted((abs(o), v["locked"]) for o, v in verdicts.items() if np.sign(o) == side)
    for (inside, locked), (outside, unlocked) in zip(offsets, offsets[1:]):
        if locked and not unlocked:
            return inside, outside
    return None


def beat_reading(verdicts, edges, f0):
    """Both beat extremes of one unlocked run against the bisected edges, or None.

    The run is the beat that lies nearest its own edge, relative to that edge. None
    without a beat or without both edges."""
    beats = [v for v in verdicts.values() if v["kind"] == "beat"]
    if not beats or set(edges) != {1, -1}:
        return None
    run = min(beats, key=lambda v: abs(abs(v["offset"]) / edges[np.sign(v["offset"])] - 1))
    plus = run["f_max"] / f0 - 1
    minus = 1 - run["f_min"] / f0
    gap = max(abs(plus - edges[1]) / edges[1], abs(minus - edges[-1]) / edges[-1])
    return {"plus": plus, "minus": minus, "gap": gap, "offset": run["offset"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"range.{args.corner}"))
    start = cpu_seconds()

    # band, vctl and the pw code at this corner
    from benches import band as bands
    preset = bands.preset(args.corner, TARGET, folder / "band")
    code, widths, free = kicks.choose_pw(args.corner, preset["band"], preset["vctl"], folder)
    vctl = preset["vctl"] - (free - TARGET) / preset["k_ring_hz_per_v"]
    print(f"band = {preset['band']}")
    print(f"vctl_v = {vctl:.5f}")
    for pw, width in widths.items():
        print(f"pw{pw}_width_ps = {width * 1e12:.1f}")
    print(f"pw = {code}")

    # kicks and the map's edges
    scan = kicks.scan(args.corner, preset["band"], vctl, code, folder / "kicks", workers=WORKERS)
    kicks.report(scan)
    f0 = 1 / scan["ring_period_s"]
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"f0_err_pct = {100 * (f0 / TARGET - 1):.3f}")
    if scan["plus"] is None:
        raise NoAnswer("the kicks give no stable fixed point at delta = 0, so no edge to search from")
    predicted = {1: scan["plus"], -1: scan["minus"]}

    # four runs around the predicted edges, then one step on each side
    setup = (args.corner, preset["band"], vctl, code, None)
    verdicts = {}

    def run_all(offsets):
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {o: pool.submit(injected, setup, folder / f"run{100 * o:+.3f}", f0, o) for o in offsets}
            for offset, job in jobs.items():
                verdicts[offset] = job.result()
                print(f"range run {describe(verdicts[offset])}")

    first = {side: (side * edge * (1 - BRACKET), side * edge * (1 + BRACKET)) for side, edge in predicted.items()}
    run_all([o for pair in first.values() for o in pair])
    further = [next_offset(*first[side], verdicts) for side in (1, -1)]
    run_all([o for o in further if o is not None])

    found = {}
    for side, name in ((1, "plus"), (-1, "minus")):
        edges = bracket(verdicts, side)
        if edges is None:
            print(f"range {name}: no locked run next to an unlocked one")
            continue
        inside, outside = edges
        found[side] = (inside + outside) / 2
        print(f"{name}_pct = {100 * found[side]:.3f}")
        print(f"{name}_inside_pct = {100 * inside:.3f}")
        print(f"{name}_outside_pct = {100 * outside:.3f}")
        print(f"{name}_step_pct = {100 * (outside - inside) / 2:.3f}")
    if found:
        gaps = [100 * abs(predicted[side] - edge) / edge for side, edge in found.items()]
        print(f"map_gap_pct = {max(gaps):.2f}")

    reading = beat_reading(verdicts, found, f0)
    if reading is not None:
        print(f"beat_offset_pct = {100 * reading['offset']:.3f}")
        print(f"beat_plus_pct = {100 * reading['plus']:.3f}")
        print(f"beat_minus_pct = {100 * reading['minus']:.3f}")
        print(f"method_gap_pct = {100 * reading['gap']:.2f}")
    else:
        kinds = ", ".join(f"{100 * o:+.3f}% {v['kind']}" for o, v in sorted(verdicts.items()) if not v["locked"])
        print(f"range: no unlocked run beats ({kinds}), so the method gap is not measured")
    print(f"lock_runts = {sum(v['runts'] for v in verdicts.values() if v['locked'])}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    if len(found) < 2:
        raise NoAnswer("an edge was not bracketed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        print(f"range bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    except NoAnswer as exc:
        print(f"range bench: no answer: {exc}", file=sys.stderr)
        sys.exit(NO_ANSWER)
