"""Real phase buffers on the injected ring in lock: every edge of ph0, ph4 and ph2 counted a reference cycle."""

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import judge, kicks, measure, range as ranges, replay, spice

N = kicks.N
TARGET = kicks.TARGET
FIRST = kicks.FIRST
CYCLES = ranges.CYCLES
JUDGED = ranges.JUDGED
OFFSETS = (-0.01, 0.0, 0.01)
WORKERS = 3
# ph0 and ph4 sit on the injected stage, ph2 sets the grid
BUFFERS = {"ph0": ("s0p", "s0n", 0), "ph4": ("s0n", "s0p", 4), "ph2": ("s2p", "s2n", 2)}
GRID = "ph2"
# the ADC's clock input and its wire
LOAD = ("30f", "20f")
STAND_IN = re.compile(r"^(xp\d) (s\d[pn]) (s\d[pn]) ibias_buf vcc 0 bench_buffer_input$", re.MULTILINE)


class EdgeFailure(spice.SimulationError):
    """The runs were read, and a buffer lost or gained an edge, or the ring was not in lock."""


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def buffer_lines(text, buffers=BUFFERS):
    """The deck with the stand-ins on the buffers' stage nodes replaced by phase buffers, each loaded as the ADC's clock input.

    Every other stand-in stays. A buffer whose stand-in is missing fails."""
    wanted = {(inp, inn): name for name, (inp, inn, _) in buffers.items()}
    found = set()

    def swap(match):
        key = (match.group(2), match.group(3))
        if key not in wanted:
            return match.group(0)
        name = wanted[key]
        found.add(name)
        adc, wire = LOAD
        return (f"{match.group(1)} {key[0]} {key[1]} vdd {name} ibias_buf vcc vdd 0 phbuf\n"
                f"cadc_{name} {name} 0 {adc}\ncwire_{name} {name} 0 {wire}")

    text = STAND_IN.sub(swap, text)
    missing = sorted(set(buffers) - found)
    if missing:
        raise spice.SimulationError(f"the deck has no buffer stand-in for {', '.join(missing)}")
    return text


def run_deck(setup, folder, edges, stop, drive, start=None, high=kicks.HIGH, outputs=()):
    """One run of the injection deck with the phase buffers in, reference edges at `edges`.

    With a drive from kicks.record_drive the refbuf's recorded output stands in for the
    refbuf; without one the refbuf runs as its transistors. start maps nodes to volts held
    through the start-up, as the range bench holds them."""
    corner, band, vctl, pw, pulsed, base, n = kicks.parts(setup)
    vdd = spice.corners()[corner]["vdd"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = kicks.reference_source(edges, vdd, high) + (ranges.hold_lines(start) if start else "")
    drive_lines = None
    if drive is not None:
        kicks.matching(drive, setup)
        rises, falls = replay.events(edges, kicks.EDGE, high)
        (folder / kicks.DRIVE_TABLE).write_text(replay.table_text(replay.source_table(drive["record"], rises, falls)))
        drive_lines = replay.netlist(kicks.DRIVE_TABLE)
    (folder / "reference.spice").write_text(source)
    (folder / "pw.spice").write_text(kicks.pw_source(pw, vdd))
    saved = tuple(f"v({name})" for name in BUFFERS) + tuple(outputs)
    text = buffer_lines(kicks.deck_text(pulsed, drive_lines, saved, None, base))
    # 50 time points a ring cycle
    params = {"band": band, "vctl": f"{vctl:.6g}", "stop": f"{stop:.6g}", "step": f"{1 / (50 * n * kicks.F_REF):.4g}",
              "injection": 1}
    spice.run(text, folder, params=params, corner=corner, name="injection")
    return spice.read_table(folder / "injection.dat")


def edge_counts(t, v, level, t_pulse):
    """(rising, falling) edges of v across level in each reference cycle between the pulses.

    The bounds are those of judge.cycle_counts, the pulses moved clear of the edges, so an
    edge that a buffer drops or doubles shows in the cycle that holds it."""
    rising = measure.crossings(t, v, level, "rise")
    falling = measure.crossings(t, v, level, "fall")
    if rising.size < 3 or falling.size < 3:
        raise ValueError(f"{rising.size} rising and {falling.size} falling edges, a count needs at least three of each")
    return judge.cycle_counts(rising, t_pulse), judge.cycle_counts(falling, t_pulse)


def increasing(values, name, least):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} are not numeric: {exc}") from exc
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must be at least {least} finite, strictly increasing instants")
    return values


def grid_deviation(edges, grid, steps, start, stop):
    """Each edge's time from the point `steps` eighths of a cycle from the grid's rising edges, in s.

    grid holds the rising edges of the buffer that sets the grid and edges another buffer's
    rising edges; only edges from start to stop are read. The local cycle is the one of the
    grid edges around the edge, and a deviation is wrapped into +-half a cycle, so > 0 is
    an edge late on its point."""
    edges, grid = increasing(edges, "edges", 1), increasing(grid, "grid", 3)
    if not isinstance(steps, (int, np.integer)) or isinstance(steps, bool):
        raise ValueError(f"steps must be an integer count of eighths, got {steps!r}")
    kept = edges[(edges >= start) & (edges <= stop)]
    if kept.size == 0:
        raise ValueError(f"no edge from {start:.6g} to {stop:.6g} s")
    if kept[0] < grid[0] or kept[-1] >= grid[-1]:
        raise ValueError(f"the grid's edges span {grid[0]:.6g} to {grid[-1]:.6g} s and do not hold "
                         f"the edges from {kept[0]:.6g} to {kept[-1]:.6g} s")
    place = np.interp(kept, grid, np.arange(grid.size, dtype=float))
    cycle = np.diff(grid)[np.minimum(np.floor(place).astype(int), grid.size - 2)]
    error = np.mod(place - steps / 8 + 0.5, 1.0) - 0.5
    return error * cycle


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("largest needs finite values")
    return float(values[np.argmax(np.abs(values))])


def reading(table, vdd, n, judged=JUDGED, least=CYCLES, buffers=BUFFERS, grid=GRID):
    """The lock verdict on s2 and, over the judged reference cycles, every buffer's edge counts and grid deviations."""
    missing = [name for name in ("time", "s0", "s2", "v(inj_p)") + tuple(f"v({b})" for b in buffers) if name not in table]
    if missing:
        raise spice.SimulationError(f"the run has no {', '.join(missing)}")
    t = table["time"]
    t_pulse = measure.crossings(t, table["v(inj_p)"], vdd / 2, "rise")
    verdict = judge.injected_run(t, table["s2"], t_pulse, n, judged=judged, least=least)
    window = t_pulse[-judged - 1:]
    found = {"verdict": verdict, "buffers": {}, "ring": {}}
    # s0's own crossings against s2's, so that what the buffers add can be told apart
    grid_ring = measure.crossings(t, table["s2"], 0.0, "rise")
    for edge, steps in (("rise", -2), ("fall", 2)):
        crossing = measure.crossings(t, table["s0"], 0.0, edge)
        found["ring"][edge] = largest(grid_deviation(crossing, grid_ring, steps, window[0], window[-1]))
    rising = {name: measure.crossings(t, table[f"v({name})"], vdd / 2, "rise") for name in buffers}
    for name, (_, _, index) in buffers.items():
        up, down = edge_counts(t, table[f"v({name})"], vdd / 2, window)
        entry = {"rising": up, "falling": down}
        if name != grid:
            steps = index - buffers[grid][2]
            deviation = grid_deviation(rising[name], rising[grid], steps, window[0], window[-1])
            entry.update(deviation=deviation, worst=largest(deviation))
        found["buffers"][name] = entry
    return found


def label(offset):
    """A figure prefix for an offset: plus1 for +1%, minus0p5 for -0.5%, zero for 0."""
    if offset == 0:
        return "zero"
    return f"{'plus' if offset > 0 else 'minus'}{abs(100 * offset):g}".replace(".", "p")


def report(offset, found, n):
    """Print one run's figures; the problems that fail the check."""
    head = label(offset)
    verdict = found["verdict"]
    print(f"{head}.locked = {int(verdict['locked'])}")
    print(f"{head}.kind = {verdict['kind']}")
    print(f"{head}.spread_deg = {verdict['spread_deg']:.3f}")
    print(f"{head}.phase_deg = {verdict['phase_deg']:.2f}")
    for edge, worst in found.get("ring", {}).items():
        print(f"{head}.ring_s0_{edge}_grid_worst_ps = {1e12 * worst:+.2f}")
    problems = []
    if not verdict["locked"]:
        problems.append(f"{head}: the ring is not in lock on s2 ({verdict['kind']})")
    for name, entry in found["buffers"].items():
        for edge in ("rising", "falling"):
            counts = entry[edge]
            print(f"{head}.{name}_{edge}_min = {int(counts.min())}")
            print(f"{head}.{name}_{edge}_max = {int(counts.max())}")
            wrong = np.flatnonzero(counts != n)
            if wrong.size:
                problems.append(f"{head}: {name} gives {', '.join(str(int(counts[k])) for k in wrong)} {edge} edges "
                                f"in judged reference cycles {', '.join(str(int(k)) for k in wrong)}, not {n}")
        if "deviation" in entry:
            deviation = entry["deviation"]
            print(f"{head}.{name}_grid_worst_ps = {1e12 * entry['worst']:+.2f}")
            print(f"{head}.{name}_grid_mean_ps = {1e12 * np.mean(deviation):+.2f}")
            print(f"{head}.{name}_grid_span_ps = {1e12 * np.ptp(deviation):.2f}")
    return problems


def free_run(setup, folder, drive, stop, start=None):
    """The ring free-running from its start-up kick to `stop`, buffers in; the drive's first edge lies past the stop."""
    return run_deck(setup, folder, [stop + 1e-9], stop, drive, start=start, outputs=(f"v({ranges.CASCODE})",))


def settled_ring(setup, folder, drive):
    """(held nodes, f0) of the ring with its cascode line held through the start-up, as the range bench reads them."""
    node = f"v({ranges.CASCODE})"
    table = free_run(setup, folder / "start", drive, ranges.START_RUN)
    held = {ranges.CASCODE: float(table[node][0])}
    table = free_run(setup, folder / "free", drive, ranges.F0_START + ranges.F0_WINDOW, start=held)
    f0, _ = ranges.free_frequency(table["time"], table["s2"], ranges.F0_START, ranges.F0_START + ranges.F0_WINDOW)
    return held, f0


def injected(setup, folder, f0, offset, drive, start, cycles=CYCLES):
    """One injected run at N f_ref = f0 (1 + offset), its reading."""
    n = kicks.parts(setup)[6]
    f_ref = f0 * (1 + offset) / n
    vdd = spice.corners()[setup[0]]["vdd"]
    edges = list(FIRST + np.arange(cycles + 1) / f_ref)
    # the last reference cycle's edges need a little of the next one for their bounds
    stop = edges[-1] + 1e-9 + 3 / (n * kicks.F_REF)
    table = run_deck(setup, folder, edges, stop, drive, start=start, high=0.5 / f_ref - kicks.EDGE)
    return reading(table, vdd, n, least=cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--offsets", type=float, nargs="+", default=[100 * o for o in OFFSETS],
                        help="injection offsets from f0, in percent")
    parser.add_argument("--refbuf", choices=("replayed", "transistors"), default="replayed")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vctl", type=float, default=None, help="with --band and --pw, skips the band preset")
    parser.add_argument("--pw", type=int, default=None)
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "runs" / f"phbuf_injected.{args.corner}"
    start = cpu_seconds()

    # band, vctl and pw at this corner
    if None in (args.band, args.vctl, args.pw):
        from benches import band as bands
        preset = bands.preset(args.corner, TARGET, folder / "band")
        code, _, free = kicks.choose_pw(args.corner, preset["band"], preset["vctl"], folder)
        band, vctl = preset["band"], preset["vctl"] - (free - TARGET) / preset["k_ring_hz_per_v"]
    else:
        band, vctl, code = args.band, args.vctl, args.pw
    print(f"band = {band}")
    print(f"vctl_v = {vctl:.5f}")
    print(f"pw = {code}")
    setup = (args.corner, band, vctl, code, None)
    drive = kicks.record_drive(args.corner, band, vctl, code, folder) if args.refbuf == "replayed" else None
    print(f"refbuf = {args.refbuf}")

    held, f0 = settled_ring(setup, folder, drive)
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"preset_cpu_s = {cpu_seconds() - start:.1f}")

    offsets = [o / 100 for o in args.offsets]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = {o: pool.submit(injected, setup, folder / f"run{100 * o:+.2f}", f0, o, drive, held) for o in offsets}
        results = {o: job.result() for o, job in jobs.items()}
    problems = []
    for offset in offsets:
        problems += report(offset, results[offset], N)
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    if problems:
        raise EdgeFailure("; ".join(problems))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        print(f"phbuf_injected bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
