"""Pulse width sweep of refbuf over the four pw codes at one corner."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import spice

DECK = Path(__file__).resolve().parent / "refbuf.sp"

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
    "end_after_samp_ps", "ref_to_pulse_ps", "power_uw",
)


class PulseWidthError(spice.SimulationError):
    """The mode's pw code gives a pulse outside the window."""


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep(corner, folder, workers=1):
    """Figures of the four pw codes; each code's cpu_s only when they run one at a time."""
    def one(code):
        start = child_cpu()
        log = spice.run(DECK, folder / f"code{code}", params={"pw1": code >> 1, "pw0": code & 1},
                        corner=corner, name="refbuf")
        figures = spice.measures(log)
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
    if problems:
        raise spice.SimulationError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as exc:
        print(f"refbuf bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
