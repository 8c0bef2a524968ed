"""The whole transistor loop at one corner, in both lock states."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, ring_tune, spice

DECK = Path(__file__).with_name("loop.sp")
F_REF = 150e6
N = 16
CYCLES_JUDGED = 40
# 2 ns before the first pulse, six reference cycles to acquire, then the 40 judged
STOP = 2e-9 + (6 + CYCLES_JUDGED + 0.5) / F_REF
# pw code for 2.4 GHz at each corner, from the refbuf width sweep (benches/refbuf.py)
PW_2G4 = {"tt": 1, "slow": 0, "fast": 2}


def reference_pwl(vdd, start, shift, stop, edge=100e-12):
    """50 ohm reference: first rising edge at start, every later one moved by shift."""
    period = 1 / F_REF
    points = [(0.0, 0.0)]
    k = 0
    while True:
        rise = start + k * period + (shift if k else 0.0)
        if rise > stop:
            break
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        k += 1
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vref refsrc 0 pwl({text})"


def preset(corner, folder):
    """Band and vctl for 2.4 GHz, as the band search would leave them: a binary search on the
    ring's frequency at vctl 0.6 V, then the final code and its neighbours, the best margin wins."""
    curves = {}

    def curve(code):
        if code not in curves:
            band = ring_tune.run_band(code, corner, folder / f"band{code:02d}", 1 / (50 * 3.4e9), 1 / 2.0e9)
            curves[code] = band["f"]
        return curves[code]

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if curve(middle)[1] > N * F_REF:
            low = middle
        else:
            high = middle
    candidates = [code for code in (low - 1, low, high, high + 1) if 0 <= code <= 31]
    margin = {code: min(1 - curve(code)[0] / (N * F_REF), curve(code)[2] / (N * F_REF) - 1) for code in candidates}
    band = max(margin, key=margin.get)
    f = np.asarray(curve(band))
    if not (np.all(np.diff(f) > 0) and f[0] < N * F_REF < f[-1]):
        raise spice.SimulationError(f"no band holds {N * F_REF:.4g} Hz: best {band} spans {f}")
    return band, float(np.interp(N * F_REF, f, ring_tune.VCTL)), 100 * margin[band]


def deck_text(band, vctl, start, shift, stop, vdd, pw, sel34=1):
    text = DECK.read_text()
    text = re.sub(r"^vref .*$", reference_pwl(vdd, start, shift, stop), text, flags=re.MULTILINE)
    text = re.sub(r"^\.ic v\(vctl\)=\S+", f".ic v(vctl)={vctl:.6g}", text, flags=re.MULTILINE)
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    bits.update(bpw1=(pw >> 1) & 1, bpw0=pw & 1, bsel34=sel34, tstop=f"{stop:.6g}")
    return spice.set_params(text, bits)


def run_state(args):
    """One loop run; returns the measured figures of that run."""
    name, folder, text, corner = args
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder, corner=corner, name="loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = spice.read_table(Path(folder) / "loop.txt")
    return name, analyse(data), cpu


def analyse(data):
    t = data["time"]
    s0 = data["s0"]
    inj = data["v(xdut.inj_p)"]
    level = 0.5 * (np.max(inj) + np.min(inj))
    t_ref = measure.crossings(t, inj, level=level, edge="rise")
    lock = measure.lock_decision(t, s0, t_ref, N, F_REF, cycles=CYCLES_JUDGED)

    ph0 = data["v(ph0)"]
    ph_edges = measure.crossings(t, ph0, level=0.5 * (np.max(ph0) + np.min(ph0)), edge="rise")
    window = (t_ref[-CYCLES_JUDGED - 1], t_ref[-1])
    inside = ph_edges[(ph_edges >= window[0]) & (ph_edges <= window[1])]
    f_out = (inside.size - 1) / (inside[-1] - inside[0])

    supplies = [(data["i(vvcc)"], data["v(vcc)"]), (data["i(vvdd)"], data["v(vdd)"])]
    power = measure.mean_power(t, supplies, *window)

    phase = measure.phase_to_reference(t, s0, t_ref[-CYCLES_JUDGED - 1:], N * F_REF)
    lock_phase = float(np.mod(phase[-1], 1.0))
    first = measure.phase_to_reference(t, s0, t_ref[1:3], N * F_REF)
    vctl = data["v(vctl)"]
    return {
        "locked": int(lock["locked"]),
        "freq_err_ppm": abs((f_out / (N * F_REF) - 1) * 1e6),
        "window_err_ppm": lock["worst_window_ppm"],
        "drift_cycles": lock["drift_cycles"],
        "power_mw": power * 1e3,
        "lock_phase_deg": 360 * lock_phase,
        "start_phase_deg": 360 * float(np.mod(first[0], 1.0)),
        "vctl_start_v": float(vctl[0]),
        "vctl_end_v": float(np.mean(vctl[t >= window[0]])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--band", type=int, default=None, help="preset band; searched when left out")
    parser.add_argument("--vctl", type=float, default=None, help="preset vctl; from the band's curve when left out")
    parser.add_argument("--pw", type=int, default=None)
    parser.add_argument("--stop", type=float, default=STOP,
                        help="run length; the last 40 reference cycles are judged")
    parser.add_argument("--shift", type=float, default=0.3, help="preset phase error, ring cycles")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"loop.{args.corner}"))
    vdd = spice.corners()[args.corner]["vdd"]
    pw = args.pw if args.pw is not None else PW_2G4.get(args.corner, 1)
    if args.band is None or args.vctl is None:
        band, vctl, margin = preset(args.corner, folder / "preset")
        print(f"preset_band = {band}")
        print(f"preset_margin_pct = {margin:.2f}")
        args.band = band if args.band is None else args.band
        args.vctl = vctl if args.vctl is None else args.vctl
    print(f"preset_vctl_v = {args.vctl:.4f}")
    ring_period = 1 / (N * F_REF)
    runs = []
    for name, shift in (("a", args.shift), ("b", args.shift + 0.5)):
        text = deck_text(args.band, args.vctl, 2e-9, shift * ring_period, args.stop, vdd, pw)
        runs.append((name, folder / f"state_{name}", text, args.corner))

    with ProcessPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run_state, runs))

    for name, figures, cpu in results:
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
            print(f"{key}_{name} = {value:.6g}")
        print(f"cpu_s_{name} = {cpu:.1f}")
    print(f"cpu_s = {sum(cpu for _, _, cpu in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
