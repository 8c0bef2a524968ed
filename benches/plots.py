"""Plots for doc/: the ring's tuning curves."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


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
    parser.add_argument("kind", choices=("tuning",))
    parser.add_argument("png", type=Path)
    parser.add_argument("inputs", nargs="+", type=Path, help="ring_tune outputs")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    tuning_curves([path.read_text() for path in args.inputs], args.png, args.title)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
