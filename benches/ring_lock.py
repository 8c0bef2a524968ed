"""Locking range of the injected ring around 2.4 GHz, by bisection and from the beat extremes."""

import argparse
import resource
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, spice

DECK = Path(__file__).with_name("ring_lock.sp")
F_REF = 150e6
N = 16
TARGET = N * F_REF
START = 1e-9
# cycles of a bisection run, and the last ones judged
RUN_CYCLES = 30
JUDGED = 12
WINDOW = 4
BEAT_CYCLES = 40
BEAT_TRIES = 3


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def simulate(setup, folder, f_ref, cycles, injection=1):
    """One run of the deck; (t, s0, reference instants at inj_p's rising crossings)."""
    corner, band, vctl, pw = setup
    stop = START + (cycles + 0.5) / f_ref
    params = {"band": band, "vctl": f"{vctl:.6g}", "fref": f"{f_ref:.9g}", "stop": f"{stop:.6g}",
              "injection": injection, "bpw1": (pw >> 1) & 1, "bpw0": pw & 1}
    spice.run(DECK, folder, params=params, corner=corner, name="ring_lock")
    table = spice.read_table(Path(folder) / "ring_lock.dat")
    t, s0 = table["time"], table["s0"]
    if not injection:
        return t, s0, None
    vdd = spice.corners()[corner]["vdd"]
    return t, s0, measure.crossings(t, table["v(inj_p)"], vdd / 2, "rise")


def free_running(setup, folder):
    """Free-running frequency with the injection off, from the second half of the run."""
    t, s0, _ = simulate(setup, folder, F_REF, 2, injection=0)
    kept = t > t[-1] / 2
    edges = measure.crossings(t[kept], s0[kept])
    return (edges.size - 1) / (edges[-1] - edges[0])


def locked(setup, folder, f0, offset):
    """True when the ring locks to a reference of f0 * (1 + offset) / N."""
    f_ref = f0 * (1 + offset) / N
    t, s0, t_ref = simulate(setup, folder, f_ref, RUN_CYCLES)
    decision = measure.lock_decision(t, s0, t_ref, N, f_ref, cycles=JUDGED, window=WINDOW)
    return decision["locked"]


def edge(job):
    """Bisection of one edge: (side, last locked offset, first unlocked offset, runs)."""
    setup, folder, f0, side, inside, outside, steps = job
    count = [0]

    def predicate(offset):
        count[0] += 1
        return locked(setup, Path(folder) / f"run{count[0]:02d}", f0, side * offset)

    last_in, last_out = measure.bisect(predicate, inside, outside, steps)
    return side, last_in, last_out, count[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl", type=float, required=True, help="free-running at about 2.4 GHz")
    parser.add_argument("--kring", type=float, required=True, help="tuning slope there, Hz/V")
    parser.add_argument("--pw", type=int, default=1)
    parser.add_argument("--plus", type=float, required=True, help="expected upper edge, fraction")
    parser.add_argument("--minus", type=float, required=True, help="expected lower edge, fraction")
    parser.add_argument("--steps", type=int, default=4)
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "runs" / "ring" / f"lock.{args.corner}"
    setup = (args.corner, args.band, args.vctl, args.pw)
    start = cpu_seconds()

    # one correction of vctl, because this bench's loads are not exactly the tuning bench's
    f0 = free_running(setup, folder / "free0")
    vctl = args.vctl - (f0 - TARGET) / args.kring
    setup = (args.corner, args.band, vctl, args.pw)
    f0 = free_running(setup, folder / "free")
    print(f"lock_vctl_v = {vctl:.5f}")
    print(f"lock_free_running_ghz = {f0 / 1e9:.5f}")
    print(f"lock_free_running_err_pct = {100 * (f0 / TARGET - 1):.3f}")

    # one unlocked run above the upper edge gives both extremes of the pulled frequency;
    # the kicks' first guess of the edge can be short, so a run that locks is repeated
    # farther out, at most BEAT_TRIES times
    beat_offset = 1.3 * args.plus
    for attempt in range(BEAT_TRIES):
        f_ref = f0 * (1 + beat_offset) / N
        t, s0, t_ref = simulate(setup, folder / f"beat{attempt}", f_ref, BEAT_CYCLES)
        if not measure.lock_decision(t, s0, t_ref, N, f_ref, cycles=JUDGED, window=WINDOW)["locked"]:
            break
        if attempt == BEAT_TRIES - 1:
            raise spice.SimulationError(f"the ring still locks {100 * beat_offset:.2f}% above f0")
        beat_offset *= 1.6
    f_min, f_max = measure.beat_extremes(t, s0, t_ref, N)
    beat_plus, beat_minus = f_max / f0 - 1, 1 - f_min / f0
    print(f"lock_beat_offset_pct = {100 * beat_offset:.3f}")
    print(f"lock_beat_plus_pct = {100 * beat_plus:.3f}")
    print(f"lock_beat_minus_pct = {100 * beat_minus:.3f}")

    # each edge bracketed around its beat estimate, both edges at once
    jobs = []
    for side, estimate in ((1, beat_plus), (-1, beat_minus)):
        name = "plus" if side > 0 else "minus"
        jobs.append((setup, folder / name, f0, side, 0.6 * estimate, 1.4 * estimate, args.steps))
    with ProcessPoolExecutor(max_workers=2) as pool:
        edges = {side: (last_in, last_out, runs) for side, last_in, last_out, runs in pool.map(edge, jobs)}

    gaps = []
    for side, beat, name in ((1, beat_plus, "plus"), (-1, beat_minus, "minus")):
        last_in, last_out, runs = edges[side]
        bisected = (last_in + last_out) / 2
        gaps.append(100 * abs(beat - bisected) / bisected)
        print(f"lock_{name}_pct = {100 * bisected:.3f}")
        print(f"lock_{name}_inside_pct = {100 * last_in:.3f}")
        print(f"lock_{name}_outside_pct = {100 * last_out:.3f}")
        print(f"lock_{name}_runs = {runs}")
    print(f"lock_method_gap_pct = {max(gaps):.2f}")
    print(f"lock_cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
