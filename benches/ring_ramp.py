"""Worst terminal voltages of the ring's lv MOS and HBTs through a vcc ramp with the bias off and running."""

import argparse
import resource
from itertools import combinations
from pathlib import Path

import numpy as np

from benches import spice

DECK = Path(__file__).with_name("ring_ramp.sp")
STAGES = ("xs0", "xs1", "xs2", "xs3")
TAILS = ("xtsw", "xtcc")
BITS = ("xb4", "xb3", "xb2", "xb1", "xb0")


def lv_devices():
    """(name, drain, gate, source) of every sg13_lv_nmos in the ring; bulks are at gnd."""
    devices = []
    for stage in STAGES:
        injected = stage == "xs0"
        normal, steer = ("inj_n", "inj_p") if injected else ("vdd", "0")
        # only the switching pair's tail carries the pulsed units and their switches
        node = f"xr.{stage}.xtsw"
        devices.append((f"{node}.xmnormal", f"{node}.a", normal, f"{node}.t"))
        devices.append((f"{node}.xmsteer", f"xr.{stage}.dump", steer, f"{node}.t"))
        devices.append((f"{node}.xmbalance", f"xr.{stage}.balance", "0", f"{node}.t"))
        for tail in TAILS:
            node = f"xr.{stage}.{tail}"
            devices.append((f"{node}.xmkeep", f"{node}.a", "vdd", f"{node}.k"))
        for k, bit in enumerate(BITS):
            node = f"xr.{stage}.{bit}"
            devices.append((f"{node}.xmswitch", f"{node}.bp", f"band{4 - k}", f"{node}.bn"))
    return devices


def hbts():
    """(name, collector, base, emitter) of the ring's HBTs and its dummy tap loads."""
    devices = []
    ring = {"xs0": ("s3n", "s3p", "s0p", "s0n"), "xs1": ("s0p", "s0n", "s1p", "s1n"),
            "xs2": ("s1p", "s1n", "s2p", "s2n"), "xs3": ("s2p", "s2n", "s3p", "s3n")}
    for stage, (inp, inn, outp, outn) in ring.items():
        devices.append((f"xr.{stage}.xqsw_p", outn, inp, f"xr.{stage}.esw"))
        devices.append((f"xr.{stage}.xqsw_n", outp, inn, f"xr.{stage}.esw"))
        devices.append((f"xr.{stage}.xqcc_p", outn, outp, f"xr.{stage}.ecc"))
        devices.append((f"xr.{stage}.xqcc_n", outp, outn, f"xr.{stage}.ecc"))
    for tap, (inp, inn) in {"xd0a": ("s0p", "s0n"), "xd0b": ("s0p", "s0n"), "xd1": ("s1p", "s1n"),
                            "xd2": ("s2p", "s2n"), "xd3": ("s3p", "s3n")}.items():
        devices.append((f"xr.{tap}.xqp", "vcc", inp, f"xr.{tap}.ep"))
        devices.append((f"xr.{tap}.xqn", "vcc", inn, f"xr.{tap}.en"))
    return devices


def voltage(table, node, kept):
    if node == "0":
        return np.zeros(int(kept.sum()))
    return table[node][kept]


def worst_lv(table, kept, gate=True):
    """Largest voltage between two terminals (bulk at gnd) of each lv device, largest first;
    (value, device, terminal pair), with or without the gate's pairs."""
    labels = ("d", "g", "s", "b")
    found = []
    for name, *terminals in lv_devices():
        nodes = [voltage(table, node, kept) for node in terminals] + [np.zeros(int(kept.sum()))]
        pairs = [(i, j) for i, j in combinations(range(4), 2) if gate or 1 not in (i, j)]
        worst = max((float(np.max(np.abs(nodes[i] - nodes[j]))), labels[i] + labels[j]) for i, j in pairs)
        found.append((worst[0], name, worst[1]))
    return sorted(found, reverse=True)


def worst_hbt(table, kept):
    vce = vbe = 0.0
    for _, collector, base, emitter in hbts():
        c, b, e = (voltage(table, node, kept) for node in (collector, base, emitter))
        vce, vbe = max(vce, float(np.max(c - e))), max(vbe, float(np.max(b - e)))
    return vce, vbe


def check(corner, folder):
    """Printed lines of the ramp with the bias cell off and of the ring running: the worst
    lv device and HBT terminal voltages of each part."""
    spice.run(DECK, folder, corner=corner, name="ring_ramp")
    lines = []
    for name in ("ramp", "running"):
        table = {key.replace("v(", "").rstrip(")"): value
                 for key, value in spice.read_table(Path(folder) / f"ring_{name}.dat").items()}
        kept = np.ones(table["time"].size, dtype=bool)
        found = worst_lv(table, kept)
        vce, vbe = worst_hbt(table, kept)
        for value, device, pair in found[:3]:
            lines.append(f"{name}: {device} {pair} {value:.4f} V")
        band = [value for value, device, _ in found if ".xb" in device]
        internal = [value for value, device, _ in worst_lv(table, kept, gate=False) if ".xb" not in device]
        lines.append(f"{name}_lv_worst_v = {found[0][0]:.4f}")
        lines.append(f"{name}_lv_band_switch_worst_v = {max(band):.4f}")
        lines.append(f"{name}_lv_injection_drain_source_worst_v = {max(internal):.4f}")
        for line in ("inj_p", "inj_n"):
            lines.append(f"{name}_{line}_min_v = {float(np.min(table[line][kept])):.4f}")
            lines.append(f"{name}_{line}_max_v = {float(np.max(table[line][kept])):.4f}")
        lines.append(f"{name}_hbt_vce_max_v = {vce:.4f}")
        lines.append(f"{name}_hbt_vbe_max_v = {vbe:.4f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args()
    folder = args.folder or spice.ROOT / "runs" / "ring" / f"ramp.{args.corner}"

    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for line in check(args.corner, folder):
        print(line)
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.1f}")


if __name__ == "__main__":
    main()
