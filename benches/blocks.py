"""The blocks bench: the ring's band table, kicks, locking range and supply ramp at one corner."""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import ring_lock, spice

TARGET = 2.4e9
F_REF = 150e6
VCTL = (0.3, 0.6, 0.9)
# pw code for 2.4 GHz at each corner, from the refbuf width sweep (benches/refbuf.py):
# the code whose inj_p width lies nearest 75 ps, inside T/8 to T/4
PW_2G4 = {"tt": 1, "slow": 0, "fast": 2}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+|nan|inf)$")


def figures(text):
    """name = value lines of a driver's output; a value that is not finite is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(2))
            if not np.isfinite(value):
                raise spice.SimulationError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    return found


class NoAnswer(RuntimeError):
    """A driver's simulations ran, but its measurement found no answer; figures holds
    what it printed before that."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def driver(module, *args):
    """Run one of the bench drivers; its figures, or an error carrying its output.

    Exit code 3 is a measurement that found no answer (NoAnswer); any other
    non-zero code is a failed simulation."""
    command = [sys.executable, "-m", f"benches.{module}", *map(str, args)]
    result = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr)[-2000:]
        if result.returncode == ring_lock.NO_ANSWER:
            raise NoAnswer(f"{module} found no answer:\n{tail}", figures(result.stdout))
        raise spice.SimulationError(f"{module} failed (exit {result.returncode}):\n{tail}")
    return figures(result.stdout)


def rising_bands(curves):
    """How many bands' tuning curves rise at every step of vctl (K_ring > 0)."""
    return sum(bool(np.all(np.diff(np.asarray(curve, dtype=float)) > 0)) for curve in curves.values())


def vctl_for(frequencies, target):
    """vctl at which a band's piecewise-linear tuning curve reaches target."""
    f = np.asarray(frequencies)
    if not np.all(np.diff(f) > 0):
        raise spice.SimulationError(f"tuning curve {f} is not rising")
    if not f[0] <= target <= f[-1]:
        raise spice.SimulationError(f"{target:.4g} Hz is outside the band, {f[0]:.4g} to {f[-1]:.4g} Hz")
    return float(np.interp(target, f, VCTL))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    corner = args.corner
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"blocks.{corner}"))
    folder.mkdir(parents=True, exist_ok=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # band table in three parts, and the supply ramp beside it
    parts = ("0-10", "11-21", "22-31")
    with ThreadPoolExecutor(max_workers=4) as pool:
        tunes = [pool.submit(driver, "ring_tune", "--corner", corner, "--codes", codes,
                             "--folder", folder / f"tune{k}") for k, codes in enumerate(parts)]
        ramp = pool.submit(driver, "ring_ramp", "--corner", corner, "--folder", folder / "ramp")
        tables = [job.result() for job in tunes]
        ramp = ramp.result()

    bands = {}
    for table in tables:
        for key, value in table.items():
            match = re.match(r"f_(low|mid|high)_(\d\d)_ghz$", key)
            if match:
                bands.setdefault(int(match.group(2)), {})[match.group(1)] = value * 1e9
    if sorted(bands) != list(range(32)):
        raise spice.SimulationError(f"band table has codes {sorted(bands)}")
    curves = {code: [bands[code][key] for key in ("low", "mid", "high")] for code in bands}
    rising = rising_bands(curves)
    slopes = [(curve[2] - curve[0]) / (VCTL[2] - VCTL[0]) for curve in curves.values()]
    spans = [100 * (curve[2] - curve[0]) / curve[1] for curve in curves.values()]
    print(f"k_ring_positive_bands = {rising}")
    if rising != len(curves):
        # a band whose frequency falls with vctl turns every pump the wrong way
        raise spice.SimulationError(f"K_ring is not positive in {len(curves) - rising} of {len(curves)} bands")
    print(f"k_ring_min_mhz_per_v = {min(slopes) / 1e6:.1f}")
    print(f"span_min_pct = {min(spans):.2f}")
    print(f"f_top_ghz = {max(curve[2] for curve in curves.values()) / 1e9:.4f}")
    print(f"f_bottom_ghz = {min(curve[0] for curve in curves.values()) / 1e9:.4f}")
    for name, target in (("2g4", 2.4e9), ("1g8", 1.8e9)):
        margins = {code: 100 * min(1 - curve[0] / target, curve[2] / target - 1) for code, curve in curves.items()}
        best = max(margins, key=margins.get)
        print(f"band_{name} = {best}")
        print(f"band_margin_{name}_pct = {margins[best]:.2f}")
    for key in sorted(ramp):
        if key != "cpu_s":
            print(f"{key} = {ramp[key]:.6g}")

    # kicks and locking range in the band of 2.4 GHz
    margins = {code: min(1 - curve[0] / TARGET, curve[2] / TARGET - 1) for code, curve in curves.items()}
    band = max(margins, key=margins.get)
    vctl = vctl_for(curves[band], TARGET)
    pw = PW_2G4[corner] if corner in PW_2G4 else PW_2G4["tt"]
    print(f"kicks_band = {band}")
    print(f"kicks_vctl_v = {vctl:.4f}")
    widths = (52, 75, 104)
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {width: pool.submit(driver, "ring_kicks", "--corner", corner, "--band", band, "--vctl", f"{vctl:.5f}",
                                   "--widths", width, "--folder", folder / "kicks") for width in widths}
        kicks = {width: job.result() for width, job in jobs.items()}
    for width, found in kicks.items():
        for key, value in found.items():
            if re.match(rf"w{width}_(width_ps|c_max_deg|c_min_deg|stable_zero_\d_deg|beta_\d)$", key):
                print(f"kicks_{key} = {value:.6g}")
    worst_advance = min(found[f"w{width}_c_max_deg"] for width, found in kicks.items() if width >= 75)
    worst_retard = min(-found[f"w{width}_c_min_deg"] for width, found in kicks.items() if width >= 75)
    print(f"kicks_advance_min_deg = {worst_advance:.2f}")
    print(f"kicks_retard_min_deg = {worst_retard:.2f}")

    # the kick nearest the refbuf's width gives the first guess of the edges
    nominal = kicks[75]
    plus = nominal["w75_c_max_deg"] / 360 * F_REF / TARGET
    minus = -nominal["w75_c_min_deg"] / 360 * F_REF / TARGET
    kring = (curves[band][2] - curves[band][0]) / (VCTL[2] - VCTL[0])
    print(f"lock_pw_code = {pw}")
    try:
        lock = driver("ring_lock", "--corner", corner, "--band", band, "--vctl", f"{vctl:.5f}", "--pw", pw,
                      "--kring", f"{kring:.6g}",
                      "--plus", f"{plus:.5f}", "--minus", f"{minus:.5f}", "--folder", folder / "lock")
    except NoAnswer as exc:
        # the figures it found stand; a locking range row without its figure fails as unmeasured
        print(f"blocks bench: part of the locking range has no answer at {corner}: {exc}", file=sys.stderr)
        lock = exc.figures
        print("lock_answered = 0")
    else:
        print("lock_answered = 1")
    for key, value in lock.items():
        if key != "lock_cpu_s":
            print(f"{key} = {value:.6g}")

    print(f"blocks_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as exc:
        print(f"blocks bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
