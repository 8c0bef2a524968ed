"""The refbuf's loaded output, recorded at one corner and replayed into the ring.

Each line is replayed as a Thevenin source behind the refbuf's own output conductance,
both taken from a run of the refbuf driving the ring. The conductance moves from the idle
line's to the pulse's as the line moves, because a different output device holds the line
in each state (41 and 89 ohm idle, 205 and 217 ohm through the pulse for inj_p and inj_n
at tt, make replay-check). In single kicks at three other ring phases, run by hand at tt
with ammeters in the full deck, the line currents differed from the record's by under
3 uA and the lines by under 0.5 mV, so the source resistance only has to carry that
difference, and the ring's kickback acts anew at each replayed pulse."""

import numpy as np

# Each reference edge's record runs from BEFORE ahead of the edge to AFTER past it. The
# falling edge resets the pulse's trailing half last, 1.16 ns after the edge at tt and
# 1.55 ns at slow, so a record that ended 1.45 ns after the edge left that reset out at slow.
BEFORE = 0.1e-9
AFTER = 2.2e-9
LINES = ("p", "n")
COLUMNS = ("th_p", "g_p", "th_n", "g_n")
# the last row of the replay's table, long after any run ends, holds the idle drive
HOLD = 1.0


def fraction(v, idle, active):
    """How far each sample of a line lies from its idle level towards its pulse level, 0 to 1."""
    return np.clip((np.asarray(v, dtype=float) - idle) / (active - idle), 0.0, 1.0)


def conductance(v, idle, active, r_idle, r_active):
    """The line's output conductance, moved from 1 / r_idle to 1 / r_active as the line moves to its pulse level."""
    share = fraction(v, idle, active)
    return (1 - share) / r_idle + share / r_active


def thevenin(v, i, g):
    """The source voltage behind conductance g that gives v at the line with i flowing out of the source."""
    return np.asarray(v, dtype=float) + np.asarray(i, dtype=float) / np.asarray(g, dtype=float)


def output_resistance(t, v, i, t_test, v_test, i_test, inside):
    """Median of -dv/di between a run and the same run with a test current into the line, over `inside`.

    The test run is read at the first run's instants; `inside` is a mask of those instants."""
    t = np.asarray(t, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if inside.shape != t.shape or not inside.any():
        raise ValueError("no instants to read the output resistance over")
    dv = np.interp(t, t_test, v_test) - np.asarray(v, dtype=float)
    di = np.interp(t, t_test, i_test) - np.asarray(i, dtype=float)
    if np.any(np.abs(di[inside]) < 1e-9):
        raise ValueError("the test current does not reach the line")
    value = float(np.median(-dv[inside] / di[inside]))
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"output resistance reads {value:.4g} ohm")
    return value


def record(table, test, edge, fall, vdd):
    """The drive's record from a run with one reference edge and the same run with a test current.

    Each table has time and, for each line x, v(inj_x) and i(vout_x), the current out of
    the refbuf. Returns each line's levels and output resistances, and the Thevenin voltage
    and conductance of both lines in a window around the rising and the falling edge, in
    time from that edge."""
    needed = ["time"] + [f"{kind}_{name})" for name in LINES for kind in ("v(inj", "i(vout")]
    missing = [key for key in needed if key not in table or key not in test]
    if missing:
        raise ValueError(f"the recording has no {', '.join(missing)}")
    t = np.asarray(table["time"], dtype=float)
    before = (t > edge - 2e-9) & (t < edge - BEFORE)
    windows = {"rise": (t >= edge - BEFORE) & (t <= edge + AFTER), "fall": (t >= fall - BEFORE) & (t <= fall + AFTER)}
    if not before.any():
        raise ValueError("the recording does not start 2 ns before its reference edge")
    for key, start in (("rise", edge), ("fall", fall)):
        inside = t[windows[key]]
        if inside.size < 3 or inside[0] > start - BEFORE + 20e-12 or inside[-1] < start + AFTER - 20e-12:
            raise ValueError(f"the recording does not cover its {key} from {BEFORE * 1e9:.2f} ns before "
                             f"to {AFTER * 1e9:.2f} ns after")

    found = {"levels": {}, "rise": {"t": t[windows["rise"]] - edge}, "fall": {"t": t[windows["fall"]] - fall}}
    for name in LINES:
        v, i = np.asarray(table[f"v(inj_{name})"], dtype=float), np.asarray(table[f"i(vout_{name})"], dtype=float)
        idle = float(np.median(v[before]))
        rising = v[windows["rise"]]
        active = float(rising.max() if name == "p" else rising.min())
        if abs(active - idle) < vdd / 2:
            raise ValueError(f"inj_{name} moves {abs(active - idle):.3f} V at its edge, not a pulse")
        share = fraction(v, idle, active)
        r_idle = output_resistance(t, v, i, test["time"], test[f"v(inj_{name})"], test[f"i(vout_{name})"], before)
        r_active = output_resistance(t, v, i, test["time"], test[f"v(inj_{name})"], test[f"i(vout_{name})"],
                                     windows["rise"] & (share > 0.9))
        g = conductance(v, idle, active, r_idle, r_active)
        source = thevenin(v, i, g)
        found["levels"][name] = {"idle": idle, "active": active, "r_idle": r_idle, "r_active": r_active}
        for key, inside in windows.items():
            found[key][f"th_{name}"] = source[inside]
            found[key][f"g_{name}"] = g[inside]
    return found


def events(edges, edge, high):
    """(rise instants, fall instants) of a reference with a rising edge at each of `edges`."""
    rises = np.asarray(edges, dtype=float)
    if rises.ndim != 1 or rises.size == 0 or np.any(np.diff(rises) <= 0):
        raise ValueError("reference edges must be one or more increasing instants")
    falls = rises + edge + high
    starts = np.sort(np.concatenate((rises, falls)))
    if starts[0] < BEFORE or np.any(np.diff(starts) < BEFORE + AFTER):
        raise ValueError(f"reference edges and falls come closer than the {1e9 * (BEFORE + AFTER):.2f} ns "
                         "that each recorded edge spans")
    return rises, falls


def source_table(found, rises, falls):
    """Rows of time and the COLUMNS that place the recorded edge at each rise and fall."""
    blocks = []
    for key, starts in (("rise", rises), ("fall", falls)):
        columns = np.column_stack([found[key][name] for name in COLUMNS])
        blocks += [np.column_stack((start + found[key]["t"], columns)) for start in starts]
    blocks.sort(key=lambda block: block[0, 0])
    rows = np.vstack(blocks)
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError("replayed edges overlap")
    first = np.concatenate(([0.0], rows[0, 1:]))
    last = np.concatenate(([HOLD], rows[-1, 1:]))
    return np.vstack((first, rows, last))


def table_text(rows):
    return "".join(" ".join(f"{x:.10e}" for x in row) + "\n" for row in rows)


def netlist(file_name):
    """The lines that replace the refbuf: the table's source and each line's conductance to it.

    The reference source stays, into its 50 ohm alone. Its corners are breakpoints, which
    cut the time step and the order at every edge as in the full deck; without them the
    replay's kicks at tt moved by up to 3 degrees against the full deck's. filesource
    interpolates its table at every time point and sets no breakpoint of its own. A PWL
    source with a corner at every recorded sample moved a kick by 1.3 degrees. xtrtol keeps
    the truncation tolerance that ngspice lowers to 1 for an XSPICE device."""
    ports = " ".join(f"{name} 0" for name in COLUMNS)
    ones, zeros = " ".join("1" for _ in COLUMNS), " ".join("0" for _ in COLUMNS)
    lines = ["* refbuf's loaded output: its Thevenin voltage behind its output conductance, from a table",
             ".include reference.spice",
             "rref refsrc 0 50",
             f"adrive %vd([{ports}]) drive_table",
             f'.model drive_table filesource(file="{file_name}" amploffset=[{zeros}] amplscale=[{ones}]',
             "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
             ".option xtrtol=7"]
    for name in LINES:
        lines.append(f"bdrive_{name} inj_{name} 0 i=(v(inj_{name})-v(th_{name}))*v(g_{name})")
    return "\n".join(lines) + "\n"


# the two decks' kicks must land this close in phase for their shifts to be compared
PHASE_MATCH = 0.05 / 360


def compare(full_phase, full_shift, replay_phase, replay_shift, limit=0.5 / 360):
    """Shift of each replayed kick less the full deck's at the same phase, in cycles, and the verdict.

    worst is the difference of largest size, with its sign; passed when every difference
    lies within limit."""
    arrays = []
    for name, values in (("full_phase", full_phase), ("full_shift", full_shift),
                         ("replay_phase", replay_phase), ("replay_shift", replay_shift)):
        if values is None:
            raise ValueError(f"{name} is missing")
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} must be a non-empty row of finite numbers")
        arrays.append(values)
    if len({values.size for values in arrays}) != 1:
        raise ValueError("the full and replayed kicks differ in number")
    full_phase, full_shift, replay_phase, replay_shift = arrays
    apart = np.abs((replay_phase - full_phase + 0.5) % 1.0 - 0.5)
    if np.any(apart > PHASE_MATCH):
        k = int(np.argmax(apart))
        raise ValueError(f"kick {k} lands {apart[k] * 360:.3f} degrees apart in the two decks")
    difference = replay_shift - full_shift
    worst = float(difference[np.argmax(np.abs(difference))])
    return {"difference": difference, "worst": worst, "passed": bool(np.all(np.abs(difference) <= limit))}
