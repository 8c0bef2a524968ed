"""Real phase buffers on the injected ring: every edge of ph0, ph4 and ph2 counted a reference cycle across the
locking range, or all eight phases in lock at N f_ref with their spacing and duty cycle."""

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
# all eight phases in their order, each buffer on its stage's nodes
PHASES = {f"ph{k}": (f"s{k % 4}{'pn'[k // 4]}", f"s{k % 4}{'np'[k // 4]}", k) for k in range(8)}
# the eight-phase check: lock-in cycles before the judged ones, and its limits. Four
# lock-in cycles at fast left the phase still settling by 0.02 degree a cycle over the
# judged ones, past the judge's 0.01.
EIGHT_LEAD = 8
EIGHT_JUDGED = 20
SPACING_LIMIT = 5e-12
DUTY_LIMIT = 0.03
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


def chosen_buffers(eight, stand_ins):
    """The buffers that take the place of stand-ins: none, all eight phases, or ph0, ph4 and ph2."""
    if stand_ins and eight:
        raise ValueError("a run with every stand-in kept has no eight buffers")
    if stand_ins:
        return {}
    return PHASES if eight else BUFFERS


def run_deck(setup, folder, edges, stop, drive, start=None, high=kicks.HIGH, outputs=(), buffers=BUFFERS):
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
    saved = tuple(f"v({name})" for name in buffers) + tuple(outputs)
    text = buffer_lines(kicks.deck_text(pulsed, drive_lines, saved, None, base), buffers)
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


def cycle_bounds(edges, t_pulse):
    """The pulses moved by one offset that puts every bound half an edge spacing from the edges, as
    judge.cycle_counts places them, so that a reference cycle holds whole edges only."""
    edges = increasing(edges, "edges", 3)
    t_pulse = increasing(t_pulse, "pulses", 2)
    spacing = float(np.median(np.diff(edges)))
    if t_pulse[0] < edges[0] or t_pulse[-1] + spacing > edges[-1]:
        raise ValueError(f"edges span {edges[0]:.6g} to {edges[-1]:.6g} s and do not cover the pulses at "
                         f"{t_pulse[0]:.6g} to {t_pulse[-1]:.6g} s and one spacing after")
    place = np.mod(np.interp(t_pulse, edges, np.arange(edges.size, dtype=float)), 1.0)
    mean = np.angle(np.mean(np.exp(2j * np.pi * place))) / (2 * np.pi)
    return t_pulse + np.mod(0.5 - mean, 1.0) * spacing


def phase_sequence(rising, order, start, stop):
    """(times, phase numbers) of the rising edges of every phase from start up to stop, merged in time, and then
    the first edge at or after stop, so that every edge in the window has its successor."""
    times, phases = [], []
    for number, name in enumerate(order):
        if name not in rising:
            raise ValueError(f"no edges of {name}")
        edges = increasing(rising[name], f"{name}'s edges", 1)
        times.append(edges)
        phases.append(np.full(edges.size, number))
    times, phases = np.concatenate(times), np.concatenate(phases)
    sort = np.argsort(times, kind="stable")
    times, phases = times[sort], phases[sort]
    inside = np.flatnonzero((times >= start) & (times < stop))
    if inside.size == 0:
        raise ValueError(f"no edge from {start:.6g} to {stop:.6g} s")
    if inside[-1] + 1 >= times.size:
        raise ValueError(f"no edge after {stop:.6g} s to close the last spacing")
    kept = np.append(inside, inside[-1] + 1)
    return times[kept], phases[kept]


def spacing_errors(times, phases, period, count=8):
    """Each edge's spacing to the next, less period / count, in s; every next edge must be the next phase's."""
    times = increasing(times, "edge times", 2)
    phases = np.asarray(phases)
    if phases.shape != times.shape:
        raise ValueError(f"{phases.size} phase numbers for {times.size} edges")
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period!r}")
    wrong = np.flatnonzero(np.mod(np.diff(phases) - 1, count) != 0)
    if wrong.size:
        k = int(wrong[0])
        raise ValueError(f"the edge at {times[k + 1]:.6g} s is phase {int(phases[k + 1])} after phase {int(phases[k])}: "
                         "an edge is missing, added or out of order")
    return np.diff(times) - period / count


def duty_cycles(rising, falling, start, stop):
    """Each rising edge from start up to stop: its high time over the time to its next rising edge."""
    rising = increasing(rising, "rising edges", 2)
    falling = increasing(falling, "falling edges", 1)
    kept = rising[(rising >= start) & (rising < stop)]
    if kept.size == 0:
        raise ValueError(f"no rising edge from {start:.6g} to {stop:.6g} s")
    following = rising[rising > kept[-1]]
    if following.size == 0:
        raise ValueError("no rising edge after the last one read")
    period_end = np.append(kept[1:], following[0])
    fall = np.searchsorted(falling, kept, side="right")
    if fall[-1] >= falling.size or np.any(falling[np.minimum(fall, falling.size - 1)] >= period_end):
        raise ValueError("a rising edge has no falling edge before the next rising edge")
    return (falling[fall] - kept) / (period_end - kept)


def ring_phases(t, stages):
    """Rising edges of the ring's own eight phases: s0 to s3 rising, then s0 to s3 falling, at zero."""
    edges = {}
    for k in range(8):
        v = stages[f"s{k % 4}"]
        edges[f"s{k}"] = measure.crossings(t, v, 0.0, "rise" if k < 4 else "fall")
    return edges


def eight_reading(table, vdd, n, judged=EIGHT_JUDGED, least=EIGHT_JUDGED, phases=PHASES):
    """Lock verdict on s2, then over the judged reference cycles every phase's edge counts, every
    adjacent spacing against T/8 and every duty cycle, and the ring's own spacing."""
    names = tuple(phases)
    stages = tuple(f"s{k}" for k in range(4))
    missing = [name for name in ("time", "v(inj_p)") + stages + tuple(f"v({b})" for b in names) if name not in table]
    if missing:
        raise spice.SimulationError(f"the run has no {', '.join(missing)}")
    order = sorted(names, key=lambda name: phases[name][2])
    if [phases[name][2] for name in order] != list(range(8)):
        raise ValueError("the phases must be numbered 0 to 7")
    t = table["time"]
    t_pulse = measure.crossings(t, table["v(inj_p)"], vdd / 2, "rise")
    verdict = judge.injected_run(t, table["s2"], t_pulse, n, judged=judged, least=least)
    window = t_pulse[-judged - 1:]
    period = float(np.mean(np.diff(window))) / n
    rising = {name: measure.crossings(t, table[f"v({name})"], vdd / 2, "rise") for name in order}
    falling = {name: measure.crossings(t, table[f"v({name})"], vdd / 2, "fall") for name in order}
    merged = np.sort(np.concatenate(list(rising.values())))
    bounds = cycle_bounds(merged, window)
    times, numbers = phase_sequence(rising, order, bounds[0], bounds[-1])
    errors = spacing_errors(times, numbers, period)
    found = {"verdict": verdict, "period": period, "spacing": errors, "pairs": numbers[:-1], "buffers": {}}
    for name in order:
        up, down = edge_counts(t, table[f"v({name})"], vdd / 2, window)
        found["buffers"][name] = {"rising": up, "falling": down,
                                  "duty": duty_cycles(rising[name], falling[name], bounds[0], bounds[-1])}
    ring = ring_phases(t, {stage: table[stage] for stage in stages})
    ring_order = [f"s{k}" for k in range(8)]
    ring_bounds = cycle_bounds(np.sort(np.concatenate(list(ring.values()))), window)
    ring_times, ring_numbers = phase_sequence(ring, ring_order, ring_bounds[0], ring_bounds[-1])
    found["ring_spacing"] = spacing_errors(ring_times, ring_numbers, period)
    return found


def eight_report(found, n, order=tuple(PHASES)):
    """Print the eight-phase figures; the problems that fail the check."""
    verdict = found["verdict"]
    print(f"eight.locked = {int(verdict['locked'])}")
    print(f"eight.kind = {verdict['kind']}")
    print(f"eight.spread_deg = {verdict['spread_deg']:.3f}")
    print(f"eight.phase_deg = {verdict['phase_deg']:.2f}")
    problems = [] if verdict["locked"] else [f"the ring is not in lock on s2 ({verdict['kind']})"]
    errors = found["spacing"]
    worst = int(np.argmax(np.abs(errors)))
    first = int(found["pairs"][worst])
    print(f"eight.spacing_err_ps = {1e12 * errors[worst]:+.2f}")
    print(f"eight.spacing_worst_pair = ph{first}-ph{(first + 1) % 8}")
    print(f"eight.spacing_edges = {errors.size}")
    print(f"eight.ring_spacing_err_ps = {1e12 * largest(found['ring_spacing']):+.2f}")
    for number in range(8):
        own = errors[found["pairs"] == number]
        print(f"eight.spacing_ph{number}_ph{(number + 1) % 8}_ps = {1e12 * largest(own):+.2f}")
    if abs(errors[worst]) > SPACING_LIMIT:
        problems.append(f"spacing error {1e12 * errors[worst]:+.2f} ps between ph{first} and ph{(first + 1) % 8}, "
                        f"limit {1e12 * SPACING_LIMIT:g} ps")
    duty_low, duty_high = 1.0, 0.0
    for name in order:
        entry = found["buffers"][name]
        duty = entry["duty"]
        duty_low, duty_high = min(duty_low, float(duty.min())), max(duty_high, float(duty.max()))
        print(f"eight.{name}_duty_min_pct = {100 * duty.min():.2f}")
        print(f"eight.{name}_duty_max_pct = {100 * duty.max():.2f}")
        for edge in ("rising", "falling"):
            counts = entry[edge]
            wrong = np.flatnonzero(counts != n)
            if wrong.size:
                problems.append(f"{name} gives {', '.join(str(int(counts[k])) for k in wrong)} {edge} edges "
                                f"in judged reference cycles {', '.join(str(int(k)) for k in wrong)}, not {n}")
        print(f"eight.{name}_rising_min = {int(entry['rising'].min())}")
        print(f"eight.{name}_rising_max = {int(entry['rising'].max())}")
    print(f"eight.duty_min_pct = {100 * duty_low:.2f}")
    print(f"eight.duty_max_pct = {100 * duty_high:.2f}")
    if duty_low < 0.5 - DUTY_LIMIT or duty_high > 0.5 + DUTY_LIMIT:
        problems.append(f"duty cycle from {100 * duty_low:.2f} to {100 * duty_high:.2f}%, limit 50 +-{100 * DUTY_LIMIT:g}%")
    return problems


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


def free_run(setup, folder, drive, stop, start=None, buffers=BUFFERS):
    """The ring free-running from its start-up kick to `stop`, buffers in; the drive's first edge lies past the stop."""
    return run_deck(setup, folder, [stop + 1e-9], stop, drive, start=start, outputs=(f"v({ranges.CASCODE})",),
                    buffers=buffers)


def settled_ring(setup, folder, drive, buffers=BUFFERS):
    """(held nodes, f0) of the ring with its cascode line held through the start-up, as the range bench reads them."""
    node = f"v({ranges.CASCODE})"
    table = free_run(setup, folder / "start", drive, ranges.START_RUN, buffers=buffers)
    held = {ranges.CASCODE: float(table[node][0])}
    table = free_run(setup, folder / "free", drive, ranges.F0_START + ranges.F0_WINDOW, start=held, buffers=buffers)
    f0, _ = ranges.free_frequency(table["time"], table["s2"], ranges.F0_START, ranges.F0_START + ranges.F0_WINDOW)
    return held, f0


def injected(setup, folder, f0, offset, drive, start, cycles=CYCLES, buffers=BUFFERS):
    """One injected run at N f_ref = f0 (1 + offset), its table."""
    n = kicks.parts(setup)[6]
    f_ref = f0 * (1 + offset) / n
    edges = list(FIRST + np.arange(cycles + 1) / f_ref)
    # the last reference cycle's edges need a little of the next one for their bounds
    stop = edges[-1] + 1e-9 + 3 / (n * kicks.F_REF)
    return run_deck(setup, folder, edges, stop, drive, start=start, high=0.5 / f_ref - kicks.EDGE, buffers=buffers)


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
    parser.add_argument("--eight", action="store_true",
                        help="all eight buffers on the ring, one run in lock at N f_ref = f0, spacing and duty")
    parser.add_argument("--free", action="store_true", help="stop after the free run's f0")
    parser.add_argument("--stand-ins", action="store_true",
                        help="every stand-in kept, no real buffer; the free run's f0 only")
    args = parser.parse_args(argv)
    if args.stand_ins and args.eight:
        parser.error("--stand-ins keeps every stand-in, so it takes no --eight")
    folder = args.folder or spice.ROOT / "runs" / f"phbuf_injected{'.eight' if args.eight else ''}.{args.corner}"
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

    buffers = chosen_buffers(args.eight, args.stand_ins)
    held, f0 = settled_ring(setup, folder, drive, buffers)
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"preset_cpu_s = {cpu_seconds() - start:.1f}")
    if args.free or args.stand_ins:
        return 0

    if args.eight:
        cycles = EIGHT_LEAD + EIGHT_JUDGED
        table = injected(setup, folder / "lock", f0, 0.0, drive, held, cycles=cycles, buffers=PHASES)
        problems = eight_report(eight_reading(table, spice.corners()[args.corner]["vdd"], N, least=EIGHT_JUDGED), N)
        print(f"cpu_s = {cpu_seconds() - start:.1f}")
        if problems:
            raise EdgeFailure("; ".join(problems))
        return 0

    vdd = spice.corners()[args.corner]["vdd"]
    offsets = [o / 100 for o in args.offsets]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = {o: pool.submit(injected, setup, folder / f"run{100 * o:+.2f}", f0, o, drive, held) for o in offsets}
        results = {o: reading(job.result(), vdd, N) for o, job in jobs.items()}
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
