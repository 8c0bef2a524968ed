"""Bias block bench: enable step, vcc ramps and temperature."""

import argparse
import resource
from pathlib import Path

import numpy as np

from benches import spice

BENCHES = Path(__file__).resolve().parent
LINES = ("ring", "div", "buf", "smp", "cp")
NOMINAL = {"ring": 50e-6, "div": 50e-6, "buf": 50e-6, "smp": 50e-6, "cp": 10e-6}
VOLTAGES = ("v(ibias_ring)", "v(ibias_div)", "v(ibias_buf)", "v(ibias_smp)", "v(icp_ref)")
BAND = 0.01

# timing of bias.sp: en rises at 0.5 us, vmid is probed from 2.2 to 2.62 us, en falls at 3 us
T_PROBE = 2.2e-6
T_FALL = 3e-6
PROBE_CURRENT = 10e-6


def pair_mean(table):
    """Mean of each two adjacent points of every trace.

    Trap integration leaves the capacitive part of a device current alternating from
    one step to the next (1 to 5 % on the lv test mirror); the mean of two
    neighbouring points removes it.
    """
    return {key: 0.5 * (values[1:] + values[:-1]) for key, values in table.items()}


def crossing(time, values, level):
    """First time a rising trace passes level."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        raise spice.SimulationError(f"trace never reaches {level}")
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settling(time, values, start, stop, band=BAND):
    """Time after start at which values enter and stay within band of their final value."""
    window = (time >= start) & (time <= stop)
    final = np.mean(values[(time >= stop - 0.2e-6) & (time <= stop)])
    if final <= 0:
        raise spice.SimulationError("no current to settle to")
    outside = np.nonzero(window & (np.abs(values - final) > band * final))[0]
    if len(outside) == 0:
        return 0.0, final
    return time[outside[-1]] - start, final


def simulate(deck, folder, corner, params=None, temperature=None):
    """Run one deck; return its table and the CPU seconds it took."""
    text = (BENCHES / deck).read_text()
    if temperature is not None:
        text = text.replace(".include cells.spice\n", f".include cells.spice\n.temp {temperature}\n", 1)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, params=params, corner=corner, name=Path(deck).stem)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    table_name = {"bias.sp": "bias_enable.txt", "bias_ramp.sp": "bias_ramp.txt"}[deck]
    return pair_mean(spice.read_table(Path(folder) / table_name)), seconds


def enable_step(folder, corner, temperature=None):
    table, seconds = simulate("bias.sp", folder, corner, temperature=temperature)
    time = table["time"]
    vdd = spice.corners()[corner]["vdd"]
    t_rise = crossing(time, table["v(en)"], vdd / 2)
    figures = {"cpu_s": seconds}
    for line in LINES:
        delay, final = settling(time, table[f"i_{line}"], t_rise, T_PROBE - 0.05e-6)
        figures[f"current_{line}_ua"] = final * 1e6
        figures[f"settle_{line}_ns"] = delay * 1e9
    figures["settle_max_ns"] = max(figures[f"settle_{line}_ns"] for line in LINES)
    figures["started"] = int(all(figures[f"current_{line}_ua"] > 0.5e6 * NOMINAL[line] for line in LINES))
    figures["icp_ref_max_v"] = float(np.max(table["v(icp_ref)"]))

    def mean(name, start, stop):
        return float(np.mean(table[name][(time >= start) & (time <= stop)]))

    figures["power_on_mw"] = mean("p_total", T_PROBE - 0.3e-6, T_PROBE - 0.1e-6) * 1e3
    figures["power_off_uw"] = mean("p_total", t_rise - 0.2e-6, t_rise - 0.05e-6) * 1e6
    open_circuit = mean("v(vmid)", T_PROBE - 0.3e-6, T_PROBE - 0.1e-6)
    probed = mean("v(vmid)", T_PROBE + 0.3e-6, T_PROBE + 0.4e-6)
    figures["vmid_v"] = open_circuit
    figures["vmid_error_mv"] = (open_circuit - vdd / 2) * 1e3
    figures["vmid_impedance_kohm"] = (open_circuit - probed) / PROBE_CURRENT / 1e3
    off = (time < t_rise - 0.05e-6) | (time > T_FALL + 0.3e-6)
    figures["off_line_max_mv"] = max(float(np.max(np.abs(table[name][off]))) for name in VOLTAGES + ("v(vmid)",)) * 1e3
    figures["off_current_max_na"] = max(float(np.max(np.abs(table[f"i_{line}"][off]))) for line in LINES) * 1e9
    return figures


def ramp(folder, corner, enable):
    table, seconds = simulate("bias_ramp.sp", folder, corner, params={"enable": enable})
    time = table["time"]
    figures = {"cpu_s": seconds}
    if enable:
        vcc = spice.corners()[corner]["params"]["vcc"]
        t_ready = crossing(time, table["v(vcc)"], 0.99 * vcc)
        t_start = crossing(time, table["i_ring"], 0.5 * NOMINAL["ring"])
        figures["vcc_at_start_v"] = float(np.interp(t_start, time, table["v(vcc)"]))
        for line in LINES:
            delay, final = settling(time, table[f"i_{line}"], t_ready, time[-1])
            figures[f"current_{line}_ua"] = final * 1e6
            figures[f"settle_{line}_ns"] = delay * 1e9
        figures["settle_max_ns"] = max(figures[f"settle_{line}_ns"] for line in LINES)
        figures["started"] = int(all(figures[f"current_{line}_ua"] > 0.5e6 * NOMINAL[line] for line in LINES))
    else:
        figures["line_max_mv"] = max(float(np.max(np.abs(table[name]))) for name in VOLTAGES + ("v(vmid)",)) * 1e3
        figures["current_max_na"] = max(float(np.max(np.abs(table[f"i_{line}"]))) for line in LINES) * 1e9
    figures["icp_ref_max_v"] = float(np.max(table["v(icp_ref)"]))
    return figures


def report(prefix, figures):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="bias block bench at one or more corners")
    parser.add_argument("--corner", action="append", default=None)
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "runs" / "bias")
    parser.add_argument("--temperatures", default="-40,27,125",
                        help="comma-separated temperatures of the tt enable step")
    args = parser.parse_args()
    for corner in args.corner or [spice.corner_name()]:
        root = args.folder / corner
        report(f"{corner}.enable.", enable_step(root / "enable", corner))
        report(f"{corner}.ramp_off.", ramp(root / "ramp_off", corner, 0))
        report(f"{corner}.ramp_on.", ramp(root / "ramp_on", corner, 1))
        if corner == "tt" and args.temperatures:
            for temperature in (float(item) for item in args.temperatures.split(",")):
                figures = enable_step(root / f"temp{temperature:g}", corner, temperature=temperature)
                kept = {key: figures[key] for key in figures if key.startswith(("current_", "settle_max", "cpu"))}
                report(f"{corner}.temp{temperature:g}.", kept)


if __name__ == "__main__":
    main()
