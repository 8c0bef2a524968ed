"""The idle refbuf of the ring decks, replaced by its recorded output through its output impedance."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from benches import kicks, spice

DECK = Path(__file__).with_name("model_refbuf.sp")
TARGET = kicks.TARGET
PORTS = ("p", "n")
# the refbuf's line in the ring decks, which a replay takes the place of
TRANSISTORS = "xrefbuf ref 0 0 0 0 0 0 0 0 0 0 ref_clk clk75 inj_p inj_n samp_clk vdd 0 refbuf"
RECORD_START = 2e-9
RECORD_CYCLES = 4
# Idle, each output sits on a rail through devices that carry no dc current. A level
# further from its rail than this, or an output that moves more than SOURCE_SWING once
# the load's own current has been taken back through the output impedance, is not idle.
RAIL_OFFSET = 5e-3
SOURCE_SWING = 1e-3
# each output is replayed alone, so the outputs' mutual admittance must be small
COUPLING = 0.05


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def admittance(figures):
    """2 x 2 admittance into the refbuf's outputs (p, n) from the deck's two ac probes.

    Probe x drives 1 A into output x; its x_vp, x_vn are the outputs' voltages and
    x_ip, x_in the currents into the refbuf, each printed as _re and _im."""
    columns = []
    for probe in PORTS:
        values = []
        for quantity in ("vp", "vn", "ip", "in"):
            names = [f"{probe}_{quantity}_{part}" for part in ("re", "im")]
            missing = [name for name in names if name not in figures]
            if missing:
                raise ValueError(f"the refbuf deck printed no {', '.join(missing)}")
            values.append(complex(figures[names[0]], figures[names[1]]))
        columns.append(values)
    voltages = np.array([[column[0], column[1]] for column in columns]).T
    currents = np.array([[column[2], column[3]] for column in columns]).T
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise ValueError("an ac probe reading is not finite")
    if abs(np.linalg.det(voltages)) <= 1e-12 * np.max(np.abs(voltages)) ** 2:
        raise ValueError("the two ac probes give dependent voltages")
    return currents @ np.linalg.inv(voltages)


def output_impedance(y, frequency):
    """{port: (r, c)} of each output as a resistor to its level and a capacitor to ground, and the
    larger mutual admittance as a share of the smaller own one."""
    omega = 2 * np.pi * float(frequency)
    y = np.asarray(y, dtype=complex)
    if y.shape != (2, 2) or not np.all(np.isfinite(y)):
        raise ValueError(f"the admittance must be a finite 2 x 2 matrix, got shape {y.shape}")
    found = {}
    for k, port in enumerate(PORTS):
        own = y[k, k]
        if own.real <= 0 or own.imag <= 0:
            raise ValueError(f"output {port} has admittance {own:.4g} S: not a resistor with a capacitor")
        found[port] = (1 / own.real, own.imag / omega)
    coupling = max(abs(y[0, 1]), abs(y[1, 0])) / min(abs(y[0, 0]), abs(y[1, 1]))
    return found, float(coupling)


def source_level(t, v, current, r, c, start):
    """(mean, peak-to-peak) of the output's source, v + r (i + c dv/dt), from start on.

    current is the output's current into its load; the source is the level that the replay
    holds behind r, with c on the output."""
    t, v, current = (np.asarray(x, dtype=float) for x in (t, v, current))
    if t.ndim != 1 or t.size < 3 or v.shape != t.shape or current.shape != t.shape:
        raise ValueError("the recording needs matching time, voltage and current series")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise ValueError("the recording has non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    kept = t >= start
    if np.count_nonzero(kept) < 3:
        raise ValueError(f"the recording ends at {t[-1]:.4g} s, before {start:.4g} s")
    source = (v + r * (current + c * np.gradient(v, t)))[kept]
    return float(np.mean(source)), float(np.ptp(source))


def rail_offset(level, rail):
    """(rail name, offset): the rail nearest the level, gnd or vdd, and the level's offset from it."""
    offsets = {"gnd": float(level), "vdd": float(level) - float(rail)}
    name = min(offsets, key=lambda key: abs(offsets[key]))
    if abs(offsets[name]) > RAIL_OFFSET:
        raise ValueError(f"an idle output at {level:.4f} V lies {abs(offsets[name]) * 1e3:.1f} mV from "
                         f"the nearer rail: the refbuf is not idle")
    return name, offsets[name]


def record(corner, band, vctl, folder, frequency=TARGET):
    """The idle outputs at the corner: {port: rail, offset, r, c, ripple, source swing} and their coupling."""
    folder = Path(folder)
    stop = RECORD_START + RECORD_CYCLES / frequency
    params = {"band": band, "vctl": f"{vctl:.6g}", "stop": f"{stop:.6g}", "step": f"{1 / (50 * frequency):.4g}",
              "probe": f"{frequency:.6g}"}
    log = spice.run(DECK, folder, params=params, corner=corner, name="model_refbuf")
    figures = spice.measures(log)
    missing = [name for name in ("level_p_v", "level_n_v", "rail_v") if name not in figures]
    if missing:
        raise spice.SimulationError(f"{folder}: the refbuf deck printed no {', '.join(missing)}")
    impedance, coupling = output_impedance(admittance(figures), frequency)
    if coupling > COUPLING:
        raise spice.SimulationError(f"{folder}: the outputs' mutual admittance is {coupling:.3g} of their own")
    table = spice.read_table(folder / "model_refbuf.dat")
    found = {"coupling": coupling}
    for port in PORTS:
        r, c = impedance[port]
        v, current = table[f"v(out_{port})"], table[f"i(vload_{port})"]
        level, swing = source_level(table["time"], v, current, r, c, RECORD_START)
        if swing > SOURCE_SWING or abs(level - figures[f"level_{port}_v"]) > SOURCE_SWING:
            raise spice.SimulationError(f"{folder}: output {port}'s source moves by {swing * 1e3:.2f} mV with the "
                                        f"ring running and averages {level:.5f} V against {figures[f'level_{port}_v']:.5f} V "
                                        f"at the operating point: the refbuf is not idle")
        rail, offset = rail_offset(level, figures["rail_v"])
        kept = table["time"] >= RECORD_START
        found[port] = {"rail": rail, "offset": offset, "r": r, "c": c, "ripple": float(np.ptp(v[kept])),
                       "swing": swing}
    return found


def replay_lines(idle):
    """The netlist lines that stand in for the idle refbuf: each output's level behind its resistor."""
    lines = ["* refbuf replayed: each recorded idle level, on its rail, behind the output's impedance"]
    for port in PORTS:
        found = idle[port]
        rail = {"gnd": "0", "vdd": "vdd"}[found["rail"]]
        lines += [f"vidle_{port} idle_{port} {rail} {found['offset']:.6g}",
                  f"ridle_{port} idle_{port} inj_{port} {found['r']:.6g}",
                  f"cidle_{port} inj_{port} 0 {found['c']:.6g}"]
    return "\n".join(lines)


def replayed(deck, idle):
    """A ring deck's text with its refbuf line replaced by the replay of idle; None leaves the refbuf."""
    text = deck.read_text() if isinstance(deck, Path) else deck
    if idle is None:
        return text
    count = text.count(TRANSISTORS + "\n")
    if count != 1:
        raise spice.SimulationError(f"the deck has {count} idle refbuf lines, expected one")
    return text.replace(TRANSISTORS + "\n", replay_lines(idle) + "\n")


def report(idle, prefix="refbuf"):
    print("idle outputs replayed on " + " and ".join(f"inj_{port} on {idle[port]['rail']}" for port in PORTS))
    for port in PORTS:
        found = idle[port]
        print(f"{prefix}_idle_{port}_offset_mv = {found['offset'] * 1e3:.4f}")
        print(f"{prefix}_idle_{port}_r_ohm = {found['r']:.2f}")
        print(f"{prefix}_idle_{port}_c_ff = {found['c'] * 1e15:.2f}")
        print(f"{prefix}_idle_{port}_ripple_mv = {found['ripple'] * 1e3:.3f}")
        print(f"{prefix}_idle_{port}_source_swing_mv = {found['swing'] * 1e3:.4f}")
    print(f"{prefix}_idle_coupling = {idle['coupling']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl", type=float, required=True)
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "runs" / f"refbuf_idle.{args.corner}"
    start = cpu_seconds()
    report(record(args.corner, args.band, args.vctl, folder))
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as exc:
        print(f"refbuf idle recording failed: {exc}", file=sys.stderr)
        sys.exit(1)
