"""Pulse width sweep of refbuf over the four pw codes at one corner, with its lv devices' terminal voltages."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import combinations
from pathlib import Path

from benches import spice

DECK = Path(__file__).resolve().parent / "refbuf.sp"
BLOCK = spice.ROOT / "blocks" / "refbuf.spice"

# ring period of each mode, ps
MODES = {"2g4": 1e12 / 2.4e9, "1g8": 1e12 / 1.8e9}
# pulse width as a share of the ring period, and how far from it a code may lie
PW_WIDTH = 0.53
PW_WINDOW = 0.1
# the logic's pw code of each mode
PW_DEFAULT = {"2g4": 1, "1g8": 2}

SHOWN = (
    "width_p_ps", "width_n_ps", "skew_lead_ps", "skew_trail_ps", "rise_p_ps", "fall_p_ps",
    "fall_n_ps", "rise_n_ps", "peak_p_pct", "trough_n_pct", "samp_delay_rise_ps",
    "samp_delay_fall_ps", "samp_width_ps", "start_after_samp_ps", "centre_after_samp_ps",
    "end_after_samp_ps", "ref_to_pulse_ps", "ramp_ps", "trail_gates_ps", "lead_gates_ps", "power_uw",
)

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = "dgsb"
GROUND = ("0", "gnd")
PAIRS_MARK = "* LV_PAIRS"
# Quiet instants, 0.3 ns before the deck's reference edges (the first at 1 ns, 150 MHz, inj_en
# low from 29 ns): two cycles with injection and one without.
QUIET = tuple(1e-9 + (k / 2) / 150e6 - 0.3e-9 for k in (4, 5, 6, 7, 10, 11, 12))
# A node held at a rail reads up to about 0.1 mV past it, so a pair counts as over vdd only
# beyond this.
LV_RESOLUTION = 1e-3


class PulseWidthError(spice.SimulationError):
    """The mode's pw code gives a pulse outside the window."""


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# lv terminal voltages

def definitions(text):
    """{name: (ports, instance lines as lower-case words)} of each .subckt of a netlist."""
    found, current = {}, None
    for line in spice.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends" and current is not None:
            found[current[0]] = current[1:]
            current = None
        elif current is not None and words[0].startswith("x"):
            current[2].append(words)
    return found


def lv_devices(cells, cell, nets, path):
    """(device, (drain, gate, source, bulk)) of every lv MOS in one instance of cell, in the
    deck's node names; nets are the deck's nodes on the cell's ports, path the instance's
    hierarchical name. Ground is "0"."""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} to read the lv devices of")
    ports, body = cells[cell]
    if len(nets) != len(ports):
        raise ValueError(f"{path} connects {len(nets)} nodes to the {len(ports)} ports of {cell}")
    outside = dict(zip(ports, nets))

    def node(name):
        if name in GROUND:
            return "0"
        return outside.get(name, f"{path}.{name}")

    devices = []
    for words in body:
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        name = f"{path}.{words[0]}"
        if model in LV_MODELS:
            if len(plain) != 5:
                raise ValueError(f"{name} has {len(plain) - 1} terminals, four expected")
            devices.append((name, tuple(node(net) for net in plain[:4])))
        elif model in cells:
            devices += lv_devices(cells, model, [node(net) for net in plain[:-1]], name)
    return devices


def pair_name(index, first, second):
    return f"lv_{index}_{TERMINALS[first]}{TERMINALS[second]}"


def pairs(devices):
    """(figure, device, terminal pair, the two nodes) of every pair of distinct nodes of each device."""
    found = []
    for index, (device, nodes) in enumerate(devices):
        for first, second in combinations(range(4), 2):
            if nodes[first] != nodes[second]:
                found.append((pair_name(index, first, second), device, TERMINALS[first] + TERMINALS[second],
                              (nodes[first], nodes[second])))
    return found


def nodes_of(devices):
    return sorted({node for _, nodes in devices for node in nodes if node != "0"})


def vector(node):
    return "0" if node == "0" else f"v({node})"


def pair_lines(devices, instants=QUIET):
    """ngspice lines that print each pair's largest voltage over the whole run, and each node's
    level at the quiet instants."""
    lines = []
    for figure, _, _, (first, second) in pairs(devices):
        lines.append(f"let {figure} = vecmax(abs({vector(first)} - {vector(second)}))")
        lines.append(f"print {figure}")
    for index, node in enumerate(nodes_of(devices)):
        for step, instant in enumerate(instants):
            lines.append(f"meas tran lvq_{index}_{step} find {vector(node)} at={instant:.6g}")
    return lines


def worst_pairs(figures, devices):
    """(volts, device, terminal pair) of every pair over the whole run, largest first; a pair
    that the run did not print fails."""
    found = []
    for figure, device, terminals, _ in pairs(devices):
        if figure not in figures:
            raise spice.SimulationError(f"the run printed no {figure} ({device}, {terminals})")
        found.append((figures[figure], device, terminals))
    if not found:
        raise spice.SimulationError("no lv device pairs to check")
    return sorted(found, reverse=True)


def quiet_pairs(figures, devices, count=len(QUIET)):
    """(volts, device, terminal pair) of every pair at the worst of the quiet instants, largest first."""
    index = {node: k for k, node in enumerate(nodes_of(devices))}

    def level(node, step):
        if node == "0":
            return 0.0
        name = f"lvq_{index[node]}_{step}"
        if name not in figures:
            raise spice.SimulationError(f"the run printed no {name} ({node} at quiet instant {step})")
        return figures[name]

    found = []
    for _, device, terminals, (first, second) in pairs(devices):
        found.append((max(abs(level(first, step) - level(second, step)) for step in range(count)), device, terminals))
    if not found:
        raise spice.SimulationError("no lv device pairs to check")
    return sorted(found, reverse=True)


def deck_devices(deck_text, block_text, library_text):
    """The lv devices of the deck's refbuf instance xdut."""
    cells = definitions(block_text + "\n" + library_text)
    for line in spice.logical_lines(deck_text):
        words = line.lower().split()
        if words[0] == "xdut":
            plain = [word for word in words[1:] if "=" not in word]
            return lv_devices(cells, plain[-1], ["0" if net in GROUND else net for net in plain[:-1]], "xdut")
    raise ValueError("the deck has no refbuf instance xdut")


def block_text():
    """The refbuf's netlist as the run reads it: sign-off's when it sets one, else the schematic."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return BLOCK.read_text()


def deck_text(devices):
    text = DECK.read_text()
    if text.count(PAIRS_MARK) != 1:
        raise spice.SimulationError(f"{DECK.name} has {text.count(PAIRS_MARK)} '{PAIRS_MARK}' lines, expected one")
    return text.replace(PAIRS_MARK, "\n".join(pair_lines(devices)))


# sweep

def sweep(corner, folder, workers=1):
    """Figures of the four pw codes; each code's cpu_s only when they run one at a time, and
    each code's lv pairs over the whole run under "lv" and at the quiet instants under "lv_quiet"."""
    devices = deck_devices(DECK.read_text(), block_text(), spice.STDCELLS.read_text())
    text = deck_text(devices)

    def one(code):
        start = child_cpu()
        log = spice.run(text, folder / f"code{code}", params={"pw1": code >> 1, "pw0": code & 1},
                        corner=corner, name="refbuf")
        figures = spice.measures(log)
        figures["lv"] = worst_pairs(figures, devices)
        figures["lv_quiet"] = quiet_pairs(figures, devices)
        if workers == 1:
            figures["cpu_s"] = child_cpu() - start
        return figures

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(range(4), pool.map(one, range(4))))


def usable(figures):
    """A code is usable where the pulse reaches both 20/80 % levels and clocks the sampler."""
    return "rise_p_ps" in figures and "rise_n_ps" in figures and "samp_delay_rise_ps" in figures


def window(period):
    return (PW_WIDTH - PW_WINDOW) * period, (PW_WIDTH + PW_WINDOW) * period


def fits(figures, period):
    """Both pulses of a usable code lie within PW_WINDOW of PW_WIDTH of the ring period."""
    low, high = window(period)
    return usable(figures) and all(low <= figures[key] <= high for key in ("width_p_ps", "width_n_ps"))


def mode_of(period):
    """The mode whose ring period (ps) this is."""
    for mode, own in MODES.items():
        if abs(period / own - 1) < 1e-6:
            return mode
    listed = ", ".join(f"{own:.2f} ps" for own in MODES.values())
    raise ValueError(f"a ring period of {period!r} ps is no mode's ({listed})")


def choose(results, period):
    """The mode's default code; fails when it is not usable or either pulse lies outside the window."""
    mode = mode_of(period)
    code = PW_DEFAULT[mode]
    if code not in results:
        raise PulseWidthError(f"no figures of pw code {code}, the {mode} mode's")
    figures = results[code]
    if not usable(figures):
        raise PulseWidthError(f"pw code {code} of the {mode} mode does not reach the 20/80 % levels "
                              f"on both lines or does not clock the sampler")
    if not fits(figures, period):
        low, high = window(period)
        widths = " and ".join(f"{figures[key]:.1f} ps ({figures[key] / period:.3f} T)"
                              for key in ("width_p_ps", "width_n_ps"))
        raise PulseWidthError(f"pw code {code} of the {mode} mode gives {widths} on inj_p and inj_n, outside "
                              f"{low:.1f} to {high:.1f} ps ({PW_WIDTH - PW_WINDOW:.2f} to "
                              f"{PW_WIDTH + PW_WINDOW:.2f} T)")
    return code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args()
    folder = args.folder or spice.ROOT / "runs" / "refbuf" / args.corner
    vdd = spice.corners()[args.corner]["vdd"]
    results = sweep(args.corner, folder)

    for code, figures in results.items():
        for key in SHOWN:
            if key in figures:
                print(f"code{code}_{key} = {figures[key]:.4g}")
        print(f"code{code}_cpu_s = {figures['cpu_s']:.1f}")
    for key in ("overshoot_mv", "undershoot_mv"):
        print(f"{key} = {max(figures[key] for figures in results.values()):.4g}")
    first = results[0]
    for key in ("ref_clk_mhz", "ref_clk_duty_pct", "clk75_mhz", "clk75_duty_pct", "ref_to_ref_clk_ps",
                "off_inj_p_mv", "off_inj_n_drop_mv", "off_samp_mv", "power_gated_uw"):
        print(f"{key} = {first[key]:.4g}")

    for key, label in (("lv", "lv"), ("lv_quiet", "lv_quiet")):
        worst = sorted((pair + (code,) for code, figures in results.items() for pair in figures[key]), reverse=True)
        for volts, device, terminals, code in worst[:5]:
            print(f"{label}: {device} {terminals} {volts:.4f} V at code {code}")
        print(f"{label}_worst_v = {worst[0][0]:.4f}")
        print(f"{label}_over_vdd_mv = {1e3 * (worst[0][0] - vdd):.1f}")
        print(f"{label}_pairs_over_vdd = {sum(volts > vdd + LV_RESOLUTION for volts, *_ in worst)}")
        # the refbuf's own devices, without those inside the kit's cells
        own = [pair for pair in worst if pair[1].count(".") == 1]
        print(f"{label}_own_worst_v = {own[0][0]:.4f}")
        print(f"{label}_own_pairs_over_vdd = {sum(volts > vdd + LV_RESOLUTION for volts, *_ in own)}")

    problems = []
    for mode, period in MODES.items():
        for code, figures in results.items():
            print(f"pw_fits_{mode}_code{code} = {int(fits(figures, period))}")
        code = PW_DEFAULT[mode]
        print(f"pw_code_{mode} = {code}")
        if "width_p_ps" in results[code]:
            width = results[code]["width_p_ps"]
            print(f"pw_width_{mode}_ps = {width:.4g}")
            print(f"pw_width_{mode}_of_period = {width / period:.4f}")
        try:
            choose(results, period)
        except PulseWidthError as exc:
            problems.append(str(exc))
    # Gate-drain coupling takes many nodes some 50 to 200 mV past a rail for a few ps at every
    # edge, the kit's flip-flop included, so the whole-run figures are printed and the quiet
    # levels are what fails.
    volts, device, terminals, code = max(pair + (code,) for code, figures in results.items()
                                         for pair in figures["lv_quiet"])
    if volts > vdd + LV_RESOLUTION:
        problems.append(f"{device} sits at {volts:.4f} V across {terminals} at code {code} between edges, "
                        f"above vdd {vdd} V")
    if problems:
        raise spice.SimulationError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as exc:
        print(f"refbuf bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
