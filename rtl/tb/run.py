"""Builds drynx_ctrl with Icarus, runs every cocotb case and prints the logic bench's figures."""

import sys

sys.dont_write_bytecode = True

import argparse
import json
import os
import shutil
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "drynx_ctrl.sv"]
TOP = "drynx_ctrl"
CASES = ("reset", "lock_2g4", "lock_1g8", "lock_slow", "lock_fast", "impossible_calibration", "dead_injection",
         "dead_pump", "second_state", "hop_in_cal", "turn_below_trim", "handover_low", "handover_high",
         "dithering_in_lock", "loss_and_recovery", "reference_stops", "dead_pfd", "same_sign_limit", "band_override",
         "dly_override", "band_edge_0", "band_edge_31", "acq_counts", "acq_slow_pole", "harmonic_track",
         "harmonic_lock", "wrap_in_track", "wrap_in_lock", "polarity_change_in_lock", "reenable_after_lock",
         "reenable_after_fail", "writes_while_injecting", "polarity_slots", "band_tolerance", "cal_maps")


# the cocotb test of each case, where the names differ
TESTS = {"reset": "reset_unknowns"}


class BenchError(RuntimeError):
    pass


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    return Path(where) / "logic" if where else ROOT / "runs" / "logic"


def simulate(work, cases):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    from cocotb_tools.runner import get_runner

    results = work / "results"
    if work.exists():
        shutil.rmtree(work)
    results.mkdir(parents=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=work / "build", timescale=("1ps", "1ps"),
                 always=True)
    environment = {
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
        "PYTHONDONTWRITEBYTECODE": "1",
        "DRYNX_LOGIC_RESULTS": str(results),
        "COCOTB_RANDOM_SEED": "1",
    }
    log = work / "simulation.log"
    try:
        xml = runner.test(hdl_toplevel=TOP, test_module="rtl.tb.cases", build_dir=work / "build", test_dir=work,
                          testcase=[TESTS.get(case, case) for case in cases], results_xml=str(work / "results.xml"),
                          extra_env=environment, timescale=("1ps", "1ps"), log_file=log)
    except BaseException:
        if log.is_file():
            print("".join(log.read_text().splitlines(keepends=True)[-30:]), file=sys.stderr)
        raise
    return Path(xml), results


def errored_tests(xml):
    if not xml.is_file():
        raise BenchError(f"cocotb wrote no results file ({xml})")
    try:
        tree = ElementTree.parse(xml)
    except ElementTree.ParseError as exc:
        raise BenchError(f"results file {xml} cannot be read: {exc}") from exc
    cases = list(tree.iter("testcase"))
    if not cases:
        raise BenchError(f"results file {xml} lists no test")
    bad = set()
    for case in cases:
        if case.find("failure") is not None or case.find("error") is not None:
            bad.add(case.get("name"))
    return bad, {case.get("name") for case in cases}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", choices=CASES, help="run this case alone (repeatable)")
    args = parser.parse_args(argv)
    cases = args.case or list(CASES)
    started = time.monotonic()
    work = folder()
    try:
        xml, results = simulate(work, cases)
        crashed, ran = errored_tests(xml)
    except BenchError as exc:
        print(f"logic bench cannot run: {exc}", file=sys.stderr)
        return 2
    except (Exception, SystemExit) as exc:
        print(f"logic bench cannot run: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2

    failures, missing = 0, []
    reset_unknowns, flagged = None, None
    for case in cases:
        path = results / f"{case}.json"
        if not path.is_file():
            failures += 1
            missing.append(case)
            print(f"case {case}: miss, no result (the case did not finish)")
            continue
        record = json.loads(path.read_text())
        missed = [check for check in record["checks"] if not check["passed"]]
        failures += len(missed)
        if TESTS.get(case, case) in crashed:
            failures += 1
            missed.append({"check": "the case raised an error", "detail": ""})
        if missed:
            print(f"case {case}: miss")
            for check in missed:
                print(f"    missed: {check['check']} {check['detail']}".rstrip())
        else:
            print(f"case {case}: pass ({len(record['checks'])} checks)")
        if case == "reset":
            reset_unknowns = record.get("unknowns")
        if case == "impossible_calibration":
            flagged = record.get("flagged")

    print(f"failures = {failures}")
    if flagged is not None:
        print(f"cal_fail_flagged = {flagged}")
    if reset_unknowns is not None:
        print(f"reset_unknowns = {reset_unknowns}")
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")
    print(f"wall time {time.monotonic() - started:.1f} s, {len(ran)} cocotb tests")
    unread = ("reset" in cases and reset_unknowns is None) or ("impossible_calibration" in cases and flagged is None)
    return 1 if missing or unread else 0


if __name__ == "__main__":
    sys.exit(main())
