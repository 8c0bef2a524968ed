"""CAL's search in the settling deck against the same search in the whole transistor deck, at one corner."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import loop, loop_settle, loop_transistor, measure, spice
from benches.loop_settle import F_REF, FIRST_EDGE, FORCE_OHMS, cpu_seconds
from model import calibration

# the whole deck's free run: its cascode line settles for about 50 ns after start-up
FREE_START = 30e-9
FREE_STOP = 60e-9
# the transistor ring starts from its operating point, so injection pulls it in first
WHOLE_SETTLE = 6
WHOLE_VECTORS = ("v(xdut.s2p)", "v(xdut.s2n)", "v(xdut.inj_p)", "v(vctl)", "v(early_level)", "v(polarity)")


def whole_text(setup, vctl, cycles, dly, injection):
    """The whole transistor deck with tracking and the buffers off, vctl held and injection on or off."""
    text = loop_transistor.TRANSISTOR_DECK.read_text()
    text = re.sub(r"^vref .*$", loop_settle.reference_pwl(setup["vdd"], FIRST_EDGE, cycles + 1), text,
                  flags=re.MULTILINE)
    text = re.sub(r"^\.ic .*$", f".ic v(vctl)={vctl:.6f} v(xdut.vc1)={vctl:.6f}", text, flags=re.MULTILINE)
    lines = ["rtrk high trk_en 1k", "rbuf high buf_en 1k"] + ([] if injection else ["rinj high inj_en 1k"])
    for line in lines:
        text, count = re.subn(rf"^{line}$", line.replace(" high ", " 0 "), text, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError(f"the top deck has no single '{line}' line to hold low")
    text += f"\n* vctl held\nvforce force 0 dc {vctl:.6f}\nrforce force vctl {FORCE_OHMS}\n"
    text = re.sub(r"^\.save .*?(?=^\.csparam)", ".save " + " ".join(WHOLE_VECTORS) + "\n", text,
                  flags=re.MULTILINE | re.DOTALL)
    text = re.sub(r"^\.control.*?^\.endc\n", "", text, flags=re.MULTILINE | re.DOTALL)
    params = loop_settle.band_bits(setup["band"])
    params.update(bpw1=(setup["pw"] >> 1) & 1, bpw0=setup["pw"] & 1, dly=int(dly), bsel34=setup["sel34"],
                  tstep=f"{loop_settle.tstep(setup):.4g}", tstop=f"{loop_settle.stop_time(cycles):.6g}")
    return spice.set_params(text, params)


def free_frequency(table, start=FREE_START, stop=FREE_STOP):
    """s2's mean frequency over the window of the whole deck's free run."""
    t = table["time"]
    kept = (t >= start) & (t <= stop)
    edges = measure.crossings(t[kept], (table["v(xdut.s2p)"] - table["v(xdut.s2n)"])[kept], 0.0, "rise")
    if edges.size < 8:
        raise spice.SimulationError(f"the whole deck's ring gives {edges.size} rising crossings from "
                                    f"{start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    corner = args.corner
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "runs" / f"cal_check.{corner}"))
    cpu = {}
    context = loop.block_runs(argparse.Namespace(corner=corner, mode="2g4", band=None, vctl=None, folder=folder),
                              cpu)
    setup, correction = context["setup"], context["correction"]
    n, target, vdd, curve = setup["n"], setup["target"], setup["vdd"], setup["curve"]

    # the settling deck's own search, as the loop bench makes it
    start = cpu_seconds()
    zero = loop.loop_kicks.window_point(0.0, correction, n, setup["window"])
    search, readings, _ = loop_settle.cal_and_rest(folder / "settle_cal", setup, zero[0], corner=corner)
    cpu["settle_cal"] = cpu_seconds() - start
    print(f"settle_deck_outcome: {search.end}")
    if search.end != calibration.FOUND:
        raise spice.SimulationError(f"the settling deck's search ended in {search.end}")
    print(f"settle_deck_code = {search.final}")

    # the whole deck's vctl for N f_ref, from a settled free run at the fitted curve's value
    start = cpu_seconds()
    fitted = loop.loop_ring.vctl_for(curve, target)
    cycles = int(np.ceil((FREE_STOP - FIRST_EDGE) * F_REF)) + 1
    spice.run(whole_text(setup, fitted, cycles, 0, injection=False) + ".control\ntran $&tstep $&tstop 0 $&tstep\n"
              "set wr_singlescale\nset wr_vecnames\nwrdata free.txt " + " ".join(WHOLE_VECTORS) + "\nquit\n.endc\n",
              folder / "whole_free", corner=corner, name="loop")
    free = free_frequency(spice.read_table(folder / "whole_free" / "free.txt"))
    held = fitted + (target - free) / curve["k1"]
    cpu["whole_free"] = cpu_seconds() - start
    print(f"whole_free_error_ppm = {(free / target - 1) * 1e6:.1f}")
    print(f"whole_vctl_v = {held:.5f}")
    print(f"fitted_vctl_v = {fitted:.5f}")

    # the same search in the whole deck, one reading a cycle
    start = cpu_seconds()
    one = loop_settle.CAL_DECISIONS
    whole = calibration.Search(coarse=one, bisection=one, check=one)
    last = WHOLE_SETTLE + loop_settle.search_readings(whole)
    times = loop_settle.reading_times(last + 1)
    whole_readings = []
    with spice.Session(whole_text(setup, held, last + 1, whole.code, injection=True), folder / "whole_cal",
                       corner=corner, name="loop", tstep=loop_settle.tstep(setup),
                       tstop=loop_settle.stop_time(last + 1)) as session:
        read, set_code = loop_settle.session_io(session, vdd, times)
        loop_settle.run_search(whole, read, set_code, WHOLE_SETTLE, last, whole_readings)
    cpu["whole_cal"] = cpu_seconds() - start
    for reading in whole_readings:
        print(f"whole deck reading in cycle {reading['cycle']}: code {reading['code']}, early {reading['early']}, "
              f"timed {reading['timed']}")
    print(f"whole_deck_outcome: {whole.end}")
    if whole.end != calibration.FOUND:
        raise spice.SimulationError(f"the whole deck's search ended in {whole.end}")
    print(f"whole_deck_code = {whole.final}")
    print(f"code_gap = {search.final - whole.final}")
    print(f"within_a_code = {int(abs(search.final - whole.final) <= 1)}")
    loop_settle.print_cpu(cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, RuntimeError) as exc:
        print(f"cal check failed: {exc}", file=sys.stderr)
        sys.exit(1)
