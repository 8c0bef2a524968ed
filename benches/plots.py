"""Plots for doc/: the loop's lock transient and the ring's tuning curves."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import measure, spice  # noqa: E402

F_REF = 150e6
N = 16


def lock_transient(folders, png, title):
    """Reference-cycle mean frequency of s0 and vctl against time, one trace a run folder."""
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for folder in folders:
        data = spice.read_table(Path(folder) / "loop.txt")
        t, s0, inj = data["time"], data["s0"], data["v(xdut.inj_p)"]
        t_ref = measure.crossings(t, inj, 0.5 * (inj.max() + inj.min()), "rise")
        edges = measure.crossings(t, s0)
        t_ref = t_ref[(t_ref > edges[0]) & (t_ref < edges[-1])]
        times, f = measure.cycle_mean_frequency(t, s0, t_ref, N)
        label = Path(folder).name.replace("_", " ")
        top.plot(times * 1e9, (f / (N * F_REF) - 1) * 1e6, label=label)
        bottom.plot(t * 1e9, data["v(vctl)"], label=label)
    top.set_ylabel("frequency error, ppm\n(reference-cycle mean)")
    top.set_ylim(-3000, 3000)
    top.axhline(0, color="grey", linewidth=0.5)
    top.legend()
    bottom.set_ylabel("vctl, V")
    bottom.set_xlabel("time, ns")
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def tuning_curves(outputs, png, title):
    """Frequency at vctl 0.3, 0.6 and 0.9 V for every band code, from ring_tune's printed lines."""
    bands = {}
    pattern = re.compile(r"^f_(low|mid|high)_(\d\d)_ghz = ([-+0-9.eE]+)$", re.MULTILINE)
    for text in outputs:
        for point, code, value in pattern.findall(text):
            bands.setdefault(int(code), {})[point] = float(value)
    if not bands:
        raise ValueError("no band lines found")
    figure, axis = plt.subplots(figsize=(7, 5))
    vctl = np.array([0.3, 0.6, 0.9])
    for code in sorted(bands):
        curve = [bands[code][key] for key in ("low", "mid", "high")]
        axis.plot(vctl, curve, marker="o", markersize=3, color=plt.cm.viridis(code / 31))
        axis.annotate(str(code), (0.9, curve[2]), fontsize=6, xytext=(3, 0), textcoords="offset points")
    for target in (2.4, 1.8):
        axis.axhline(target, color="red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctl, V")
    axis.set_ylabel("free-running frequency of s0, GHz")
    axis.set_title(title)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("lock", "tuning"))
    parser.add_argument("png", type=Path)
    parser.add_argument("inputs", nargs="+", type=Path, help="loop run folders, or ring_tune outputs")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if args.kind == "lock":
        lock_transient(args.inputs, args.png, args.title)
    else:
        tuning_curves([path.read_text() for path in args.inputs], args.png, args.title)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
