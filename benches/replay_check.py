"""c(phi) of the full injection deck against the deck with the refbuf's output replayed, at tt."""

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import kicks, replay, spice

PHASES = 8
# kicks a run in the first round of a 36-phase scan on four workers
SCAN_KICKS = 5


def one_kick(setup, folder, edge, drive):
    """(s0 phase, shift, CPU seconds) of a single kick, the full refbuf when drive is None."""
    start = kicks.cpu_seconds()
    found = kicks.run_kicks(setup, folder, [edge], drive=drive)
    return (found["phase_s2"][0] + found["lead"]) % 1.0, found["shift"][0], kicks.cpu_seconds() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "runs" / "replay-check")
    args = parser.parse_args(argv)
    folder = args.folder
    start = kicks.cpu_seconds()

    from benches import band as bands
    preset = bands.preset(args.corner, kicks.TARGET, folder / "band")
    code, _, free = kicks.choose_pw(args.corner, preset["band"], preset["vctl"], folder)
    vctl = preset["vctl"] - (free - kicks.TARGET) / preset["k_ring_hz_per_v"]
    setup = (args.corner, preset["band"], vctl, code, None)
    print(f"band = {preset['band']}")
    print(f"vctl_v = {vctl:.5f}")
    print(f"pw = {code}")
    recording = kicks.cpu_seconds()
    drive = kicks.record_drive(args.corner, preset["band"], vctl, code, folder)
    print(f"drive_cpu_s = {kicks.cpu_seconds() - recording:.1f}")
    for name, levels in drive["record"]["levels"].items():
        print(f"inj_{name}_r_idle_ohm = {levels['r_idle']:.1f}")
        print(f"inj_{name}_r_pulse_ohm = {levels['r_active']:.1f}")

    # one kick a run, so that both decks see the same free-running ring up to the pulse;
    # runs one after another, so that each run's CPU is its own
    period = 1 / free
    rows = {"full": [], "replay": []}
    print("  phase deg  full deg  replay deg  difference deg  full cpu s  replay cpu s", flush=True)
    for k in range(PHASES):
        edge = kicks.FIRST + k * period / PHASES
        for name, used in (("full", None), ("replay", drive)):
            rows[name].append(one_kick(setup, folder / f"{name}{k}", edge, used))
        (phase, shift, cpu), (_, again, cpu_again) = rows["full"][-1], rows["replay"][-1]
        print(f"  {phase * 360:9.2f}  {shift * 360:8.3f}  {again * 360:10.3f}  {(again - shift) * 360:14.3f}"
              f"  {cpu:10.1f}  {cpu_again:12.1f}", flush=True)
    full, replayed = (np.array(rows[name]) for name in ("full", "replay"))
    verdict = replay.compare(full[:, 0], full[:, 1], replayed[:, 0], replayed[:, 1])

    # one run of the scan's first round both ways, for its CPU
    plan = kicks.first_schedule(4, SCAN_KICKS, period)[0]
    for name, used in (("full", None), ("replay", drive)):
        mark = kicks.cpu_seconds()
        found = kicks.run_kicks(setup, folder / f"{name}_round", plan, drive=used)
        print(f"{name}_round_cpu_s = {kicks.cpu_seconds() - mark:.1f}")
        print(f"{name}_round_shifts_deg = {' '.join(f'{x * 360:.3f}' for x in found['shift'])}")
    print(f"replay_worst_deg = {verdict['worst'] * 360:.3f}")
    print(f"replay_kick_cpu_s = {np.mean(replayed[:, 2]):.1f}")
    print(f"full_kick_cpu_s = {np.mean(full[:, 2]):.1f}")
    print(f"replay = {'usable' if verdict['passed'] else 'not usable'}: every difference "
          f"{'within' if verdict['passed'] else 'not within'} 0.5 degree")
    print(f"cpu_s = {kicks.cpu_seconds() - start:.1f}")
    return 0 if verdict["passed"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        print(f"replay check failed: {exc}", file=sys.stderr)
        sys.exit(2)
