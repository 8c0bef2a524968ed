"""Per-pulse correction curve c(phi) of the injection into s0, from single pulses into the free-running ring."""

import argparse
import resource
from pathlib import Path

import numpy as np

from benches import measure, spice

DECK = Path(__file__).with_name("ring_kicks.sp")
WIDTHS = (52e-12, 75e-12, 104e-12)
# first guess of what the kit inverter adds to the source's pulse at vdd / 2
STRETCH = 1.7e-12
LEAD_IN = 1.0e-9
FIRST = 4e-9
EDGE = 30e-12
GOLDEN = (5**0.5 - 1) / 2


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def waveform_at(t, v, instants):
    """Value and slope (V/ps) of v at each instant."""
    slope = np.gradient(v, t) * 1e-12
    return np.interp(instants, t, v), np.interp(instants, t, slope)


def pulse_sources(starts, width, vdd):
    """PWL sources of the two inverter inputs, `width` wide at half swing: pulse_p falls and
    pulse_n rises for each pulse."""
    high = width - EDGE
    points = {"p": [(0.0, vdd)], "n": [(0.0, 0.0)]}
    for start in starts:
        for name, (idle, active) in (("p", (vdd, 0.0)), ("n", (0.0, vdd))):
            points[name] += [(start, idle), (start + EDGE, active), (start + EDGE + high, active),
                             (start + 2 * EDGE + high, idle)]
    lines = []
    for name, pairs in points.items():
        text = " ".join(f"{t:.6g} {v:.4g}" for t, v in pairs)
        lines.append(f"vpulse_{name} pulse_{name} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def simulate(args, folder, starts, width, stop):
    """Run the deck with one pulse at each start and return its table."""
    period = 1 / args.frequency
    vdd = spice.corners()[args.corner]["vdd"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_kicks_pulses.spice").write_text(pulse_sources(starts, width, vdd))
    params = {"band": args.band, "vctl": args.vctl, "step": f"{period / 50:.4g}", "stop": f"{stop:.6g}"}
    spice.run(DECK, folder, params=params, corner=args.corner, name="ring_kicks")
    return spice.read_table(folder / "ring_kicks.dat")


def edges_of(table, vdd):
    leading = measure.crossings(table["time"], table["v(inj_p)"], vdd / 2, "rise")
    trailing = measure.crossings(table["time"], table["v(inj_p)"], vdd / 2, "fall")
    return leading, trailing


def run_width(width, args, folder):
    """One transient with args.kicks pulses of `width` at inj_p.

    Each pulse lands args.spacing periods plus a golden-ratio fraction of a period after the
    last one. A kick pulls the ring towards its stable zero, so an even spacing would put
    every later pulse at nearly the same phase. A short run with one pulse first corrects
    the source's width for what the inverter and the switch gates do to it."""
    period = 1 / args.frequency
    vdd = spice.corners()[args.corner]["vdd"]
    source = width - STRETCH
    single = simulate(args, folder, [FIRST], source, FIRST + 20 * EDGE + width)
    leading, trailing = edges_of(single, vdd)
    source += width - float(trailing[0] - leading[0])

    gaps = args.spacing + (np.arange(args.kicks) * GOLDEN) % 1.0
    starts = FIRST + np.concatenate(([0.0], np.cumsum(gaps[:-1]))) * period
    table = simulate(args, folder, starts, source, starts[-1] + (args.spacing + 1) * period)
    t = table["time"]
    s0 = table["v(s0p)"] - table["v(s0n)"]
    s2 = table["v(s2p)"] - table["v(s2n)"]
    leading, trailing = edges_of(table, vdd)
    if leading.size != args.kicks or trailing.size != args.kicks:
        raise spice.SimulationError(f"{leading.size} pulses found on inj_p, {args.kicks} expected")
    centres = (leading + trailing) / 2

    # free-running period from the stretch before the first pulse
    free = (t >= LEAD_IN) & (t < leading[0] - 0.1e-9)
    _, periods = measure.periods(t[free], s0[free])
    ring_period = float(np.mean(periods))
    phase, shift = measure.kick_shifts(t, s0, centres, period=ring_period, settle=3, fit=6)
    # a pulse that makes s0 cross twice adds a rising crossing: fold shifts into half a cycle
    shift = (shift + 0.5) % 1.0 - 0.5
    zero = measure.stable_zero(phase, shift)

    # s0 and s2 in the free-running stretch, at each stable zero's pulse edge and centre
    reference = measure.crossings(t[free], s0[free])[-2]
    pulse_width = float(np.mean(trailing - leading))
    at_zero = []
    for phi in zero["zeros"]:
        centre = reference + phi * ring_period
        instants = np.array([centre - pulse_width / 2, centre])
        at_zero.append({"s0": waveform_at(t, s0, instants), "s2": waveform_at(t, s2, instants)})
    return {
        "width": pulse_width,
        "period": ring_period,
        "phase": phase,
        "shift": shift,
        "zero": zero,
        "at_zero": at_zero,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vctl", type=float, default=0.6)
    parser.add_argument("--frequency", type=float, default=2.4e9, help="expected free-running frequency")
    parser.add_argument("--kicks", type=int, default=20)
    parser.add_argument("--spacing", type=float, default=10.0, help="least pulse spacing in ring periods")
    parser.add_argument("--widths", default=",".join(f"{w * 1e12:.0f}" for w in WIDTHS), help="ps at inj_p")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args()
    folder = args.folder or spice.ROOT / "runs" / "ring" / f"kicks.{args.corner}"

    for width in (float(w) * 1e-12 for w in args.widths.split(",")):
        start = cpu_seconds()
        result = run_width(width, args, folder / f"w{width * 1e12:.0f}")
        cpu = cpu_seconds() - start
        name = f"w{width * 1e12:.0f}"
        print(f"pulse width {result['width'] * 1e12:.1f} ps at inj_p, ring {1e-9 / result['period']:.4f} GHz")
        print("  phase deg  shift deg")
        for p, s in sorted(zip(result["phase"], result["shift"])):
            print(f"  {p * 360:9.1f}  {s * 360:9.2f}")
        zero = result["zero"]
        print(f"{name}_width_ps = {result['width'] * 1e12:.1f}")
        print(f"{name}_ring_ghz = {1e-9 / result['period']:.4f}")
        print(f"{name}_c_max_deg = {zero['c_max'] * 360:.2f}")
        print(f"{name}_c_min_deg = {zero['c_min'] * 360:.2f}")
        for k, (phi, beta) in enumerate(zip(zero["zeros"], zero["beta"])):
            print(f"{name}_stable_zero_{k}_deg = {phi * 360:.1f}")
            print(f"{name}_beta_{k} = {beta:.3f}")
            for node in ("s0", "s2"):
                value, slope = result["at_zero"][k][node]
                for j, where in enumerate(("lead", "centre")):
                    print(f"{name}_zero_{k}_{node}_{where}_v = {value[j]:.4f}")
                    print(f"{name}_zero_{k}_{node}_{where}_slope_mv_per_ps = {slope[j] * 1e3:.3f}")
        print(f"{name}_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
