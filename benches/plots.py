"""Plots for doc/: the ring's tuning curves and the loop session's lock transient."""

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


STATES = {"settle": "grey", "cal": "tab:blue", "rest": "tab:orange", "track": "tab:green", "spur": "tab:purple"}


def lock_transient(path, png, title):
    """Phase at the pulse, vctl and vc1, and the decisions of every pulse of one loop session (its transient.csv)."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no pulses")
    keys = lines[0].split(",")
    needed = ("time_ns", "state", "phase_deg", "vctl_mv", "vc1_mv", "decision")
    if any(key not in keys for key in needed):
        raise ValueError(f"{path} lacks a column of {needed}")
    rows = [dict(zip(keys, line.split(","))) for line in lines[1:]]
    time = np.array([float(row["time_ns"]) for row in rows])
    state = [row["state"] for row in rows]
    if any(name not in STATES for name in state):
        raise ValueError(f"{path} holds a state outside {sorted(STATES)}")
    colours = [STATES[name] for name in state]
    figure, axes = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    phase = np.array([float(row["phase_deg"]) for row in rows])
    # the first pulses and the step reach far from the lock, so the axis shows the lock's
    # neighbourhood and marks the points beyond it at its edge
    lock = float(np.median(phase[-20:]))
    low, high = lock - 25, lock + 10
    axes[0].scatter(time, np.clip(phase, low, high), c=colours, s=8)
    axes[0].set_ylim(low - 1, high + 1)
    axes[0].set_ylabel("s0 phase at the pulse, deg")
    axes[1].plot(time, [float(row["vctl_mv"]) for row in rows], label="vctl", linewidth=0.8)
    axes[1].plot(time, [float(row["vc1_mv"]) for row in rows], label="vc1", linewidth=0.8)
    axes[1].set_ylabel("mV")
    axes[1].legend(fontsize=7)
    axes[2].scatter(time, [int(row["decision"]) for row in rows], c=colours, s=8)
    axes[2].set_yticks([-1, 0, 1], ["late", "none", "early"])
    axes[2].set_xlabel("time, ns")
    for name, colour in STATES.items():
        axes[2].scatter([], [], c=colour, s=8, label=name)
    axes[2].legend(fontsize=7, ncol=5, loc="center right")
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("tuning", "lock"))
    parser.add_argument("png", type=Path)
    parser.add_argument("inputs", nargs="+", type=Path, help="ring_tune outputs, or the loop session's transient.csv")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if args.kind == "lock":
        lock_transient(args.inputs[0], args.png, args.title)
    else:
        tuning_curves([path.read_text() for path in args.inputs], args.png, args.title)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
