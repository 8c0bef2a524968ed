"""cocotb driver that closes the logic's loops through the plant, one reference cycle a step."""

import json
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from rtl.tb.plant import F_REF, POLARITY_TIMED, T_REF_PS, Controls, Plant

PULSE_DELAY_PS = 300
LOCK_GRACE = 32
DECISION_LATENCY = 6
TOTALS_LATENCY = 4
# the rules take their first pair, pulses three and two before TRACK's first, one clk75
# cycle after TRACK begins
RULES_LEAD = 3
IGNORED = 16
POLARITY_STABLE = 256
# an aligned div_clk edge lands this far to either side of the clk75 edge
ALIGN_PS = 5
# and the PFD moves it by at most this share of a reference cycle a cycle
ALIGN_PULL = 0.03
CONTROLS = ("bias_en", "band", "sel34", "preset", "pfd_en", "inj_en", "trk_en", "trk_coarse", "coarse_steps",
            "dly")
STATUS = ("lock", "lol", "cal_fail", "buf_en", "pw")
OUTPUTS = CONTROLS + STATUS + ("rdata",)

ADDR_CONTROL = 0x00
ADDR_PUMP = 0x01
ADDR_STATUS = 0x02
ADDR_COUNT = 0x03
ADDR_EARLY = 0x04
ADDR_LATE = 0x05
ADDR_PW = 0x06
ADDR_DLY = 0x07
ADDR_CALIBRATION = 0x08

STATES = ("OFF", "BIAS", "BAND", "ACQ", "CAL", "TRACK", "LOCK", "LOL", "FAIL")
TRACKING = ("TRACK", "LOCK")


def unknown_bits(value):
    """Bits of a cocotb value that are neither 0 nor 1."""
    return sum(1 for bit in str(value) if bit not in "01")


def control_word(enable=1, mode_2g4=1, buf_enable=1, band_override=0, band_value=0):
    return (enable & 1) | (mode_2g4 & 1) << 1 | (buf_enable & 1) << 2 | (band_override & 1) << 3 | (band_value & 31) << 4


def pw_word(pw_2g4, pw_1g8):
    return (pw_2g4 & 3) | (pw_1g8 & 3) << 4


def dly_word(code, override=1):
    return (code & 127) | (override & 1) << 7


def status_fields(word):
    state = word & 15
    return {
        "state": STATES[state] if state < len(STATES) else f"code {state}",
        "band": word >> 4 & 31,
        "lock": word >> 9 & 1,
        "lol": word >> 10 & 1,
        "cal_fail": word >> 11 & 1,
        "retries": word >> 12 & 3,
    }


def calibration_fields(word):
    return {"found": word & 127, "valid": word >> 7 & 1, "restarts": word >> 8 & 3}


def injected(sample):
    return sample.reference and sample.outputs["inj_en"] == 1


def tracking_runs(pulses):
    """(first, last) indices of each run of TRACK and LOCK samples."""
    runs, first = [], None
    for index, sample in enumerate(pulses):
        if sample.state in TRACKING:
            if first is None:
                first = index
        elif first is not None:
            runs.append((first, index - 1))
            first = None
    if first is not None:
        runs.append((first, len(pulses) - 1))
    return runs


def countable(pulses):
    """Per reference pulse, the decision that the lock rules must count, or None.

    The rules start with the pulse RULES_LEAD before TRACK's first. They ignore the first
    IGNORED injected pulses from there and count the rest of the run's pulses that were
    injected and read the timed state's polarity."""
    taken = [None] * len(pulses)
    for first, last in tracking_runs(pulses):
        ignored = 0
        for index in range(max(0, first - RULES_LEAD), min(len(pulses), last + TOTALS_LATENCY + 2)):
            sample = pulses[index]
            if not injected(sample):
                continue
            if ignored < IGNORED:
                ignored += 1
            elif sample.polarity == POLARITY_TIMED:
                taken[index] = sample.early
    return taken


def lock_rises(samples):
    return [b for a, b in zip(samples, samples[1:]) if a.outputs["lock"] == 0 and b.outputs["lock"] == 1]


def quiet_since(samples, rise):
    """Cycle at which the TRACK run that holds a lock rise began, or None."""
    start = None
    for sample in samples:
        if sample.cycle > rise.cycle:
            break
        if sample.state not in TRACKING:
            start = None
        elif start is None:
            start = sample.cycle
    return start


def early_locks(samples):
    """Lock rises that came sooner than POLARITY_STABLE cycles after TRACK began."""
    early = []
    for rise in lock_rises(samples):
        start = quiet_since(samples, rise)
        if start is None or rise.cycle - start < POLARITY_STABLE:
            early.append(f"cycle {rise.cycle} from {start}")
    return early


def totals_misses(pulses):
    """The reference pulses' totals against their decisions, at every clk75 edge.

    At a clk75 edge the totals have taken the pair of pulses TOTALS_LATENCY + 1 and
    TOTALS_LATENCY edges back. Returns the cycles with unknown totals, the edges whose
    last edge is not two pulses back, and the edges whose step is wrong."""
    taken = countable(pulses)
    unknown = [s.cycle for s in pulses if s.outputs["bias_en"] == 1 and s.totals is None]
    broken, wrong = [], []
    for index in range(TOTALS_LATENCY + 3, len(pulses)):
        sample, last = pulses[index], pulses[index - 2]
        if sample.cycle % 2 or sample.totals is None or last.totals is None:
            continue
        if last.cycle % 2:
            broken.append(sample.cycle)
            continue
        step = tuple((now - before) % 65536 for now, before in zip(sample.totals, last.totals))
        pair = [taken[index - TOTALS_LATENCY - 1], taken[index - TOTALS_LATENCY]]
        expected = (sum(1 for d in pair if d == 1), sum(1 for d in pair if d == 0))
        # Leaving TRACK or LOCK, the rules drop the decisions still on their way.
        allowed = {expected} if sample.state in TRACKING else {expected, (0, 0)}
        if step not in allowed:
            wrong.append(f"cycle {sample.cycle} {sample.state}: {step} for {expected}")
    return unknown, broken, wrong


@dataclass
class Sample:
    cycle: int
    time_ps: int
    outputs: dict
    locked: bool
    delta: float
    ring_state: int
    polarity: int
    reference: bool
    state: str
    early: int
    harmonic: int
    totals: tuple
    count: int = None
    held: float = 0.0


class Bench:
    def __init__(self, dut, plant=None, aligned=False, seed=11):
        self.dut = dut
        self.plant = plant or Plant()
        self.aligned = aligned
        self.align_rng = np.random.default_rng(seed)
        self.reference = True
        self.cycle = 0
        self.now = 0
        self.start_ps = 0
        self.div_level = 0.0
        self.div_value = 0
        self.samples = []
        self.checks = []
        self.unknown_outputs = 0
        self.operations = []
        self.write_active = False
        self.pending_read = None
        self.read_value = None
        self.read_cycle = None
        self.reads = []

    # checks
    def check(self, name, passed, detail=""):
        self.checks.append({"check": name, "passed": bool(passed), "detail": str(detail)})
        self.dut._log.info("%s %s %s", "pass" if passed else "MISS", name, detail)

    def report(self, case, **figures):
        folder = Path(os.environ.get("DRYNX_LOGIC_RESULTS", "."))
        folder.mkdir(parents=True, exist_ok=True)
        record = {"case": case, "checks": self.checks, "trace": self.trace(), **figures}
        (folder / f"{case}.json").write_text(json.dumps(record, indent=1))

    def common_checks(self):
        """Rules that every case must keep over its whole run."""
        both = [s.cycle for s in self.samples if s.outputs["pfd_en"] == 1 and s.outputs["inj_en"] == 1]
        self.check("pfd and injection never together", not both, f"{len(both)} cycles")
        held = [s.cycle for s in self.samples if s.outputs["preset"] == 1 and s.outputs["pfd_en"] == 1]
        self.check("preset and pfd never together", not held, f"{len(held)} cycles")
        run, false = 0, []
        for sample in self.samples:
            run = run + 1 if sample.outputs["lock"] == 1 and not sample.locked else 0
            if run > LOCK_GRACE:
                false.append(sample.cycle)
        self.check(f"lock never held {LOCK_GRACE} reference cycles past the ring's lock", not false,
                   f"{len(false)} cycles" + (f", from cycle {false[0]}" if false else ""))
        self.check("no unknown output after reset", self.unknown_outputs == 0, f"{self.unknown_outputs} bits")
        self.polarity_rule_checks()
        self.totals_checks()

    def polarity_rule_checks(self):
        early = early_locks(self.samples)
        self.check(f"lock rises {POLARITY_STABLE} reference cycles or more after TRACK began", not early,
                   ", ".join(early))

    def totals_checks(self):
        unknown, broken, wrong = totals_misses([s for s in self.samples if s.reference])
        self.check("decision totals known", not unknown, f"{len(unknown)} cycles")
        self.check("reference stopped for whole clk75 cycles", not broken,
                   f"{len(broken)} clk75 cycles" + (f", first {broken[0]}" if broken else ""))
        self.check("decision totals take each counted pulse's decision and none of the ignored ones", not wrong,
                   f"{len(wrong)} clk75 cycles" + (f", first {wrong[0]}" if wrong else ""))

    # stimulus
    async def start(self, mode_2g4=1, reset_cycles=8, band_override=None):
        dut = self.dut
        self.start_ps = self.now = int(round(get_sim_time(unit="ps")))
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.early_level.value = 0
        dut.polarity.value = POLARITY_TIMED
        dut.div_clk.value = 0
        dut.ref_clk.value = 0
        dut.clk75.value = 0
        await Timer(1000, unit="ps")
        self.start_ps = self.now = self.now + 1000
        self._edge()
        await self.run(reset_cycles)
        dut.rst_n.value = 1
        await self.run(8)
        word = control_word(1, mode_2g4, 1, band_override is not None, band_override or 0)
        self.write(ADDR_CONTROL, word)

    def write(self, addr, data):
        self.operations.append(("write", addr, data))

    def read(self, addr):
        self.operations.append(("read", addr, None))

    async def read_now(self, addr):
        self.read_value = None
        self.read(addr)
        if await self.run_until(lambda: self.read_value is not None, 16) is None:
            raise RuntimeError(f"register {addr:#04x} gave no read data")
        return self.read_value

    async def run(self, cycles):
        for _ in range(cycles):
            await self._cycle()

    async def run_until(self, condition, limit):
        """Cycles until condition holds, or None after limit cycles."""
        for taken in range(limit):
            await self._cycle()
            if condition():
                return taken + 1
        return None

    # one reference cycle, pulse to pulse
    def _read_outputs(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            bad = unknown_bits(value)
            if bad:
                if self.dut.rst_n.value == 1:
                    self.unknown_outputs += bad
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    def _register_port(self):
        dut = self.dut
        if self.pending_read is not None:
            self.read_value = int(dut.rdata.value)
            self.read_cycle = self.cycle
            self.reads.append((self.cycle, self.pending_read, self.read_value))
            self.pending_read = None
        if self.write_active:
            dut.we.value = 0
            self.write_active = False
        if self.operations:
            kind, addr, data = self.operations.pop(0)
            dut.addr.value = addr
            if kind == "write":
                dut.wdata.value = data
                dut.we.value = 1
                self.write_active = True
            else:
                self.pending_read = addr

    def _edge(self):
        """The reference edge that opens a cycle; clk75 rises on even cycles."""
        if self.reference:
            self.dut.ref_clk.value = 1
            self.dut.clk75.value = 1 if self.cycle % 2 == 0 else 0

    async def _cycle(self):
        dut = self.dut
        rise = self.start_ps + round(self.cycle * T_REF_PS)
        pulse_at = rise + PULSE_DELAY_PS
        await self._wait(pulse_at)

        outputs = self._read_outputs()
        if self.reference and self.cycle % 2 == 0:
            self._register_port()
        controls = Controls(**{name: outputs[name] for name in CONTROLS})
        after, frequency = self.plant.pulse(controls, self.reference)
        if self.reference:
            dut.early_level.value = self.plant.early
            dut.polarity.value = self.plant.polarity
        state = self.dut.state.value
        state = STATES[int(state)] if unknown_bits(state) == 0 else "X"
        totals = (self.dut.early_total.value, self.dut.late_total.value)
        totals = None if any(unknown_bits(total) for total in totals) else tuple(int(total) for total in totals)
        count = None
        if self.cycle % 2 == 0 and str(self.dut.count_done.value) == "1":
            count = int(self.dut.last_count.value)
        self.samples.append(Sample(self.cycle, pulse_at, outputs, self.plant.locked(), self.plant.delta,
                                   self.plant.state(), self.plant.polarity, self.reference, state,
                                   self.plant.early, self.plant.harmonic, totals, count,
                                   self.plant.free_running_error(controls.band)))

        next_rise = self.start_ps + round((self.cycle + 1) * T_REF_PS)
        events = []
        if self.reference:
            events.append((rise + round(T_REF_PS / 2), "ref_fall"))
        events.append((next_rise, "ref_rise"))
        half = self.plant.n / 2
        if self.div_level <= after - half:
            self.div_level = float(int(after / half) * half + half)
        if self.aligned and outputs["pfd_en"] == 1 and self.reference and frequency > 0:
            frequency = self._align(after, frequency, pulse_at, next_rise)
        if frequency > 0:
            end = next_rise + PULSE_DELAY_PS
            while True:
                at = pulse_at + max(1, round((self.div_level - after) / frequency * 1e12))
                if at >= end:
                    break
                events.append((at, "div"))
                self.div_level += half
        events.sort(key=lambda event: event[0])

        for at, kind in events:
            await self._wait(at)
            if kind == "ref_fall":
                dut.ref_clk.value = 0
            elif kind == "div":
                self.div_value ^= 1
                dut.div_clk.value = self.div_value
            else:
                self.cycle += 1
                self._edge()

    def _align(self, after, frequency, pulse_at, next_rise):
        """The ring frequency until the next pulse that moves div_clk's next rising edge
        towards the next reference edge, a random ALIGN_PS to either side of it.

        The move is at most ALIGN_PULL of a reference cycle and 3% of the frequency, as a
        PFD pulls, so a count window holds 128 +- 1 edges while the edge settles."""
        half = self.plant.n / 2
        rising = self.div_level if self.div_value == 0 else self.div_level + half
        natural = pulse_at + (rising - after) / frequency * 1e12
        target = next_rise + self.align_rng.choice((-ALIGN_PS, ALIGN_PS))
        error = (natural - target) / T_REF_PS
        error -= round(error)
        wanted = natural - min(max(error, -ALIGN_PULL), ALIGN_PULL) * T_REF_PS
        moved = (rising - after) / ((wanted - pulse_at) * 1e-12) if wanted > pulse_at else frequency * 1.03
        moved = min(max(moved, frequency * 0.97), frequency * 1.03)
        self.plant.theta = after + moved / F_REF
        return moved

    async def _wait(self, at):
        if at > self.now:
            await Timer(at - self.now, unit="ps")
            self.now = at

    # views of the record
    def trace(self):
        """State changes of the sequencer: cycle, state, band, ring offset in ppm."""
        changes, last = [], None
        for sample in self.samples:
            if sample.state != last:
                changes.append((sample.cycle, sample.state, sample.outputs["band"], round(sample.delta * 1e6)))
                last = sample.state
        return changes

    def first(self, condition, after=0):
        for sample in self.samples:
            if sample.cycle >= after and condition(sample):
                return sample
        return None

    def ever(self, name, value=1, after=0):
        return any(s.outputs[name] == value for s in self.samples if s.cycle >= after)
