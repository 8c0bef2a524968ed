"""Locking range of the injected ring around 2.4 GHz, by bisection and from the beat extremes."""

import argparse
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, spice

DECK = Path(__file__).with_name("ring_lock.sp")
F_REF = 150e6
N = 16
TARGET = N * F_REF
START = 1e-9
# cycles of every injected run, and the last ones judged; near an edge the pull-in
# is slow, so a run just inside an edge can read unlocked and the edges read
# slightly inside the true ones
RUN_CYCLES = 20
JUDGED = 12
WINDOW = 4
# each edge: runs from the kicks' estimate outwards, each SEARCH_STEP times the last,
# until one is unlocked (at most SEARCH_RUNS), then bisection steps between the last
# locked and the first unlocked offset
SEARCH_STEP = 1.6
SEARCH_RUNS = 4
# exit code of a run whose simulations ran but whose measurement found no answer
NO_ANSWER = 3


class NoAnswer(RuntimeError):
    """The simulations ran, but the measurement found no answer."""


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


def injected(setup, folder, f0, offset):
    """One injected run at f0 * (1 + offset) / N: (locked, beat extremes or None)."""
    f_ref = f0 * (1 + offset) / N
    t, s0, t_ref = simulate(setup, folder, f_ref, RUN_CYCLES)
    decision = measure.lock_decision(t, s0, t_ref, N, f_ref, cycles=JUDGED, window=WINDOW)
    if decision["locked"]:
        return True, None
    try:
        return False, measure.beat_extremes(t, s0, t_ref, N)
    except ValueError:
        return False, None


def edge(job):
    """One edge: (side, last locked, first unlocked, runs, beat extremes, offset of the beat run).

    `run` is the injected run, given so that tests can stand in for the simulator."""
    setup, folder, f0, side, estimate, steps, run = job
    verdicts = {}
    count = [0]

    def judge(offset):
        if offset not in verdicts:
            count[0] += 1
            verdicts[offset] = run(setup, Path(folder) / f"run{count[0]:02d}", f0, side * offset)
        return verdicts[offset][0]

    offsets = [estimate * SEARCH_STEP ** k for k in range(-1, SEARCH_RUNS)]
    first = next((k for k in range(1, len(offsets)) if not judge(offsets[k])), None)
    if first is None:
        raise NoAnswer(f"still locked {100 * offsets[-1]:.3f}% from f0 on the {'upper' if side > 0 else 'lower'} side")
    inside, outside = offsets[first - 1], offsets[first]
    if not judge(inside):
        raise NoAnswer(f"unlocked at {100 * inside:.3f}% from f0, inside the kicks' estimate")
    beat, beat_offset = verdicts[outside][1], outside
    if side > 0 and beat is None:
        # just outside the edge a beat outlasts the run: one run farther out for the beat
        beat_offset = outside * SEARCH_STEP
        beat = run(setup, Path(folder) / "beat", f0, beat_offset)[1]
        count[0] += 1
    last_in, last_out = measure.bisect(judge, inside, outside, steps)
    return side, last_in, last_out, count[0], beat, beat_offset


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl", type=float, required=True, help="free-running at about 2.4 GHz")
    parser.add_argument("--kring", type=float, required=True, help="tuning slope there, Hz/V")
    parser.add_argument("--pw", type=int, default=1)
    parser.add_argument("--plus", type=float, required=True, help="expected upper edge, fraction")
    parser.add_argument("--minus", type=float, required=True, help="expected lower edge, fraction")
    parser.add_argument("--steps", type=int, default=1)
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

    # both edges at once, each searched outwards from the kicks' estimate and bisected;
    # the first unlocked run above the upper edge gives the beat extremes, or, where it
    # lies too near the edge for a whole beat, one run SEARCH_STEP farther out
    jobs = [(setup, folder / name, f0, side, estimate, args.steps, injected)
            for side, name, estimate in ((1, "plus", args.plus), (-1, "minus", args.minus))]
    with ProcessPoolExecutor(max_workers=2) as pool:
        edges = {side: found for side, *found in pool.map(edge, jobs)}

    for side, name in ((1, "plus"), (-1, "minus")):
        last_in, last_out, runs, _, _ = edges[side]
        print(f"lock_{name}_pct = {100 * (last_in + last_out) / 2:.3f}")
        print(f"lock_{name}_inside_pct = {100 * last_in:.3f}")
        print(f"lock_{name}_outside_pct = {100 * last_out:.3f}")
        print(f"lock_{name}_runs = {runs}")
    beat, beat_offset = edges[1][3], edges[1][4]
    if beat is None:
        raise NoAnswer("no unlocked run above the upper edge gives a whole beat")
    f_min, f_max = beat
    beat_plus, beat_minus = f_max / f0 - 1, 1 - f_min / f0
    print(f"lock_beat_offset_pct = {100 * beat_offset:.3f}")
    print(f"lock_beat_plus_pct = {100 * beat_plus:.3f}")
    print(f"lock_beat_minus_pct = {100 * beat_minus:.3f}")
    gaps = []
    for side, estimate in ((1, beat_plus), (-1, beat_minus)):
        last_in, last_out, _, _, _ = edges[side]
        bisected = (last_in + last_out) / 2
        gaps.append(100 * abs(estimate - bisected) / bisected)
    print(f"lock_method_gap_pct = {max(gaps):.2f}")
    print(f"lock_cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except NoAnswer as exc:
        print(f"ring_lock: no answer: {exc}", file=sys.stderr)
        raise SystemExit(NO_ANSWER)
