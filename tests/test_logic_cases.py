"""The logic bench's checks of the buffer enable and of the calibration register read in CAL."""

import pytest

from rtl.tb.bench import ADDR_CALIBRATION, ADDR_STATUS, Bench, Sample
from rtl.tb.cases import buffer_checks, calibration_read_checks

STATES = [("OFF", 4), ("BIAS", 16), ("BAND", 40), ("ACQ", 20), ("CAL", 100), ("TRACK", 40), ("LOCK", 20)]
BAND_AT = 20
CAL_AT = 80
CAL_END = 180
LOCK_AT = 220


class Log:
    def info(self, *args):
        pass


class Dut:
    _log = Log()


def bench_with(buffer_on, codes=None):
    """A record of one attempt, with buf_en from buffer_on(cycle, state) and dly in CAL from
    codes(cycle)."""
    bench = Bench(Dut())
    cycle = 0
    for state, length in STATES:
        for _ in range(length):
            dly = codes(cycle) if codes is not None and state == "CAL" else 30
            outputs = {"buf_en": int(buffer_on(cycle, state)), "dly": dly, "lock": int(state == "LOCK")}
            bench.samples.append(Sample(cycle, 0, outputs, False, 0.0, 0, 1, True, state, 0, 16, (0, 0)))
            cycle += 1
    return bench


def verdicts(bench):
    return {check["check"]: check["passed"] for check in bench.checks}


def buffer_verdicts(buffer_on):
    bench = bench_with(buffer_on)
    buffer_checks(bench, 0, LOCK_AT + 10)
    return verdicts(bench)


def test_buffers_on_from_band_pass():
    assert all(buffer_verdicts(lambda cycle, state: cycle >= BAND_AT + 2).values())
    assert all(buffer_verdicts(lambda cycle, state: cycle >= BAND_AT).values())


ON = "buffers on from BAND's first clk75 cycle through lock"
OFF = "buffers off until BAND"


@pytest.mark.parametrize("buffer_on, failed", [
    (lambda cycle, state: cycle >= BAND_AT + 4, ON),
    (lambda cycle, state: state in ("TRACK", "LOCK"), ON),
    (lambda cycle, state: cycle >= BAND_AT and state != "CAL", ON),
    (lambda cycle, state: cycle >= BAND_AT and cycle != LOCK_AT + 5, ON),
    (lambda cycle, state: cycle >= BAND_AT - 2, OFF),
    (lambda cycle, state: state != "OFF", OFF),
])
def test_buffers_late_early_or_dropped_fail(buffer_on, failed):
    found = buffer_verdicts(buffer_on)
    assert found[failed] is False
    assert sum(not passed for passed in found.values()) == 1


def test_buffers_without_band_fail():
    bench = bench_with(lambda cycle, state: True)
    for sample in bench.samples:
        if sample.state == "BAND":
            sample.state = "BIAS"
    buffer_checks(bench, 0, LOCK_AT)
    assert list(verdicts(bench).values()) == [False]


def trial_code(cycle):
    return (0, 16, 32, 24, 28)[min((cycle - CAL_AT) // 20, 4)]


def with_reads(shown, every=2, addr=ADDR_CALIBRATION):
    """Reads over the whole record, each giving shown(cycle) as (found, valid)."""
    bench = bench_with(lambda cycle, state: True, trial_code)
    for sample in bench.samples[::every]:
        found, valid = shown(sample.cycle)
        bench.reads.append((sample.cycle, addr, found | valid << 7))
    return bench


def read_verdict(bench, expected=None):
    calibration_read_checks(bench, 0, expected or {"found": 30, "valid": 0})
    return [check["passed"] for check in bench.checks]


def test_register_showing_the_last_code_passes():
    assert read_verdict(with_reads(lambda cycle: (30, 0))) == [True]
    assert read_verdict(with_reads(lambda cycle: (0, 0)), {"found": 0, "valid": 0}) == [True]


def test_register_outside_cal_is_not_judged():
    bench = with_reads(lambda cycle: (30, 0) if CAL_AT <= cycle < CAL_END else (5, 1))
    assert read_verdict(bench) == [True]


@pytest.mark.parametrize("shown", [
    lambda cycle: (trial_code(cycle), 0) if CAL_AT <= cycle < CAL_END else (30, 0),
    lambda cycle: (30, 1),
    lambda cycle: (31, 0) if cycle == CAL_AT + 40 else (30, 0),
])
def test_register_showing_a_trial_code_or_a_flag_fails(shown):
    assert read_verdict(with_reads(shown)) == [False]


def test_too_few_reads_or_codes_fail():
    assert read_verdict(with_reads(lambda cycle: (30, 0), every=4)) == [True]
    assert read_verdict(with_reads(lambda cycle: (30, 0), every=5)) == [False]
    assert read_verdict(with_reads(lambda cycle: (30, 0), addr=ADDR_STATUS)) == [False]
    bench = bench_with(lambda cycle, state: True, lambda cycle: 0)
    bench.reads = [(cycle, ADDR_CALIBRATION, 30) for cycle in range(CAL_AT, CAL_END)]
    assert read_verdict(bench) == [False]
