"""Per-reference-cycle simulation of the start-up sequence from enable to LOCK."""

from dataclasses import dataclass, field

import numpy as np

from model import calibration, cycle_map
from model.correction import Correction, wrap
from model.ring_gain import RingTuning

# logic constants, in reference cycles unless named otherwise
IGNORE_CYCLES = 16
COARSE_RUN = 64
LOCK_WINDOW = 64
LOCK_SIGN_CHANGES = 4
POLARITY_STABLE = 256
TRACK_TIMEOUT = 512
SAME_SIGN_LIMIT = 512
COUNT_CYCLES = 128
LOL_RETRIES = 2
COARSE_STEPS = 8
BIAS_CYCLES_75 = 75

LOGIC_CONSTANTS = {
    "IGNORE_CYCLES": IGNORE_CYCLES,
    "COARSE_RUN": COARSE_RUN,
    "LOCK_WINDOW": LOCK_WINDOW,
    "LOCK_SIGN_CHANGES": LOCK_SIGN_CHANGES,
    "POLARITY_STABLE": POLARITY_STABLE,
    "TRACK_TIMEOUT": TRACK_TIMEOUT,
    "SAME_SIGN_LIMIT": SAME_SIGN_LIMIT,
    "COUNT_CYCLES": COUNT_CYCLES,
    "LOL_RETRIES": LOL_RETRIES,
    "COARSE_STEPS": COARSE_STEPS,
    "BIAS_CYCLES_75": BIAS_CYCLES_75,
}

# pulse width code per mode after reset
PW_DEFAULT_2G4 = 1
PW_DEFAULT_1G8 = 2
PW_DEFAULTS = {"PW_DEFAULT_2G4": PW_DEFAULT_2G4, "PW_DEFAULT_1G8": PW_DEFAULT_1G8}

# The logic has no default trim code any more, since CAL sets dly; the loop and sampler
# benches still start from this one.
DLY_DEFAULT = 63

# further constants of the logic that the sequence's timing depends on
BAND_SETTLE_75 = 15
BAND_TOLERANCE = 3
ACQ_WINDOWS = 16
ACQ_HOLD_75 = 150

SEQUENCE_CONSTANTS = {
    "BAND_SETTLE_75": BAND_SETTLE_75,
    "BAND_TOLERANCE": BAND_TOLERANCE,
    "ACQ_WINDOWS": ACQ_WINDOWS,
    "ACQ_HOLD_75": ACQ_HOLD_75,
}

# A count's restart takes three clk75 cycles beside its settling and its window: the
# restart itself, the window's start and the read of its flag.
COUNT_HANDSHAKE = 6
BIAS_CYCLES = 2 * BIAS_CYCLES_75
BAND_COUNT_CYCLES = 2 * BAND_SETTLE_75 + COUNT_CYCLES + COUNT_HANDSHAKE
BAND_COUNTS = 7
# ACQ's first window follows its restart with no settling, the second runs on from it
ACQ_CYCLES = COUNT_HANDSHAKE + 2 * COUNT_CYCLES + 2 * ACQ_HOLD_75

MAX_CYCLES = 30000

# pump and filter
I_CP = 30e-6
R1 = 7.6e3
C1 = 82e-12
C2 = 5.5e-12
# I_cp / 8 for 1 ns straight onto C1, about 10 ppm of a 2.4 GHz ring at 470 MHz/V
TRACK_CHARGE = I_CP / 8 * 1e-9


@dataclass
class Plant:
    """The analog side as the logic sees it: ring, divider, pump and filter at one corner.

    handover_phase is the ring phase at the pulse (cycles) when div_clk is aligned with
    ref_clk, which the divider and pulse paths set; ring_phase is the ring's phase when it
    starts. The sampler's timed stage crosses at sampler_phase, by default the stable zero
    of c(phi) with beta nearest 1. injection scales c(phi) (0 is a dead injection) and
    frequency_step, as (cycle, fraction), steps the free-running frequency from that cycle on.
    turn is the lowest trim code at which the sampler reads early in the timed state; without
    it CAL takes the longest search over the whole trim, a bound on its length."""

    correction: Correction
    tuning: RingTuning
    n: int = 16
    f_ref: float = 150e6
    vmid: float = 0.6
    i_cp: float = I_CP
    r1: float = R1
    c1: float = C1
    c2: float = C2
    track_charge: float = TRACK_CHARGE
    handover_phase: float = 0.0
    ring_phase: float = 0.0
    sampler_phase: float = None
    injection: float = 1.0
    frequency_step: tuple = None
    turn: int = None

    def __post_init__(self):
        if not isinstance(self.correction, Correction):
            raise ValueError("correction must be a Correction")
        if not isinstance(self.tuning, RingTuning):
            raise ValueError("tuning must be a RingTuning")
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or self.n < 1:
            raise ValueError(f"n must be a positive integer, got {self.n!r}")
        for name in ("f_ref", "i_cp", "r1", "c1", "c2", "track_charge"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a finite positive number, got {value!r}")
        for name in ("vmid", "handover_phase", "ring_phase", "injection"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if self.injection < 0:
            raise ValueError("injection must not be negative")
        low, high = self.tuning.span
        if not low <= self.vmid <= high:
            raise ValueError(f"vmid {self.vmid} V lies outside the tuning table, {low} to {high} V")
        codes = sorted(int(code) for code in self.tuning.codes)
        bits = max(int(np.log2(len(codes))), 1)
        if codes != list(range(2**bits)):
            raise ValueError(f"the band search needs codes 0 to 2^bits - 1, the table has {codes}")
        self.bits = bits
        if self.sampler_phase is None:
            zeros, beta = self.correction.zeros()
            stable = (beta > 0) & (beta < 2)
            if not stable.any():
                raise ValueError("the correction has no stable zero for the sampler to sit on")
            self.sampler_phase = float(zeros[stable][np.argmin(np.abs(1 - beta[stable]))])
        elif not np.isfinite(self.sampler_phase):
            raise ValueError(f"sampler_phase must be finite, got {self.sampler_phase!r}")
        if self.turn is not None and (isinstance(self.turn, bool) or not isinstance(self.turn, (int, np.integer))
                                      or not 1 <= self.turn <= calibration.DLY_TOP):
            raise ValueError(f"turn must be a trim code from 1 to {calibration.DLY_TOP}, got {self.turn!r}")
        if self.frequency_step is not None:
            try:
                cycle, fraction = int(self.frequency_step[0]), float(self.frequency_step[1])
            except (TypeError, ValueError, IndexError) as exc:
                raise ValueError(f"frequency_step must be (cycle, fraction), got {self.frequency_step!r}") from exc
            if len(self.frequency_step) != 2 or not fraction > -1:
                raise ValueError(f"frequency_step must be (cycle, fraction above -1), got {self.frequency_step!r}")
            self.frequency_step = (cycle, fraction)


@dataclass
class StartupResult:
    """held_errors and searches hold, for each CAL, the free-running error at its entry
    (ppm, > 0 for a ring fast of N f_ref) and its search."""

    outcome: str
    cycles: int
    lock_cycle: int = None
    lock_time_us: float = None
    band: int = None
    lol_events: int = 0
    events: list = field(default_factory=list)
    counts: list = field(default_factory=list)
    held_errors: list = field(default_factory=list)
    searches: list = field(default_factory=list)
    trace: dict = field(default_factory=dict)


class _Loop:
    """Ring, divider, PFD, pump and filter stepped one reference cycle at a time."""

    def __init__(self, plant):
        self.plant = plant
        self.cycle = 0
        self.band = 2 ** (plant.bits - 1)
        self.ring = float(plant.ring_phase)
        self.charge = (plant.c1 + plant.c2) * plant.vmid
        self.difference = 0.0
        self.preset = True
        self.pfd_on = False
        self.inject = False
        self.pfd_state = 0.0
        self.tau = plant.r1 * plant.c1 * plant.c2 / (plant.c1 + plant.c2)
        self.period = 1 / plant.f_ref
        self.trace = {name: [] for name in ("state", "band", "vctl", "vc1", "delta", "phi", "decision")}

    @property
    def vctl(self):
        plant = self.plant
        return (self.charge + plant.c1 * self.difference) / (plant.c1 + plant.c2)

    @property
    def vc1(self):
        plant = self.plant
        return (self.charge - plant.c2 * self.difference) / (plant.c1 + plant.c2)

    def _set(self, vctl, vc1):
        plant = self.plant
        self.charge = plant.c1 * vc1 + plant.c2 * vctl
        self.difference = vctl - vc1

    def free_running(self):
        low, high = self.plant.tuning.span
        f = float(self.plant.tuning.frequency_at(self.band, np.clip(self.vctl, low, high)))
        step = self.plant.frequency_step
        if step is not None and self.cycle >= step[0]:
            f *= 1 + step[1]
        return f

    def phi(self):
        """Ring phase at this cycle's pulse, in [0, 1)."""
        return float(wrap(self.ring + self.plant.handover_phase))

    def divider(self):
        return self.ring / self.plant.n

    def error(self):
        """div_clk against ref_clk, reference cycles, > 0 when the divider leads."""
        return self.divider() - self.cycle

    def sampler(self, phi):
        """(timed, error): whether the polarity latch reads the timed state, and the phase from
        the nearest rest point of the decision.

        The decision repeats every half cycle, so the tracking loop has rest points at
        sampler_phase and half a cycle on; polarity reads the timed state within a quarter
        cycle of the first."""
        offset = float(wrap(phi - self.plant.sampler_phase + 0.25))
        return offset < 0.5, offset % 0.5 - 0.25

    def advance(self, state, track_charge=0.0, decision=0):
        """One reference cycle: ring and divider move, then the pump acts on the filter."""
        plant = self.plant
        delta = plant.n * plant.f_ref / self.free_running() - 1
        phi = self.phi()
        if self.inject:
            moved = float(cycle_map.step(phi, delta, plant.correction, plant.n)) - phi + plant.n
            moved += (plant.injection - 1) * float(plant.correction(phi))
        else:
            moved = plant.n / (1 + delta)
        before = self.error()
        self.ring += moved
        self.cycle += 1

        for name, value in (("state", state), ("band", self.band), ("vctl", self.vctl), ("vc1", self.vc1),
                            ("delta", delta), ("phi", phi if self.inject else np.nan), ("decision", decision)):
            self.trace[name].append(value)

        if self.preset:
            self._set(plant.vmid, plant.vmid)
            return
        decay = np.exp(-self.period / self.tau)
        if self.pfd_on:
            self.pfd_state += self.error() - before
            if self.pfd_state > 1:
                self.pfd_state -= 1
            elif self.pfd_state < -1:
                self.pfd_state += 1
            width = min(abs(self.pfd_state), 1.0) * self.period
            current = -np.sign(self.pfd_state) * plant.i_cp
            self.charge += current * width
            drive = current * self.tau / plant.c2
            self.difference = drive + (self.difference - drive) * np.exp(-width / self.tau)
            self.difference *= np.exp(-(self.period - width) / self.tau)
        else:
            self.charge += track_charge
            self.difference -= track_charge / plant.c1
            self.difference *= decay

        # the pump's compliance
        low, high = plant.tuning.span
        self._set(float(np.clip(self.vctl, low, high)), float(np.clip(self.vc1, low, high)))

    def restart_window(self):
        self.window_start = np.floor(self.divider())
        self.window_cycles = 0

    def window(self):
        """Count of div_clk when a window of COUNT_CYCLES has just closed, else None."""
        self.window_cycles += 1
        if self.window_cycles < COUNT_CYCLES:
            return None
        count = int(np.floor(self.divider()) - self.window_start)
        self.restart_window()
        return count


def band_search(count, bits):
    """The logic's band search: count(code) gives a band's count. Returns (band, distance).

    Five counts MSB first; the fifth serves for the band it was made at, and the candidate's
    neighbours, or the band below it and the candidate itself, take two more. Of equal
    distances the lower band wins."""
    target = COUNT_CYCLES
    code = 0
    for bit in reversed(range(1, bits)):
        if count(code | 1 << bit) >= target:
            code |= 1 << bit
    trial = code | 1
    last = count(trial)
    high = last >= target
    candidate = trial if high else code
    best, best_distance = trial, abs(last - target)
    others = [candidate - 1] if candidate > 0 else []
    others += [candidate + 1] if high else [candidate]
    for band in others:
        if band >= 2**bits:
            continue
        distance = abs(count(band) - target)
        if distance < best_distance or (distance == best_distance and band < best):
            best, best_distance = band, distance
    return best, best_distance


def calibration_search(plant):
    """CAL's search for the plant's sampler, or the longest one over the trim without its turn."""
    if plant.turn is None:
        return calibration.longest()[1]
    return calibration.run(calibration.turn_map(plant.turn))


def simulate(plant, max_cycles=MAX_CYCLES, cycles_after_lock=0):
    """Run the sequence from enable; ends at LOCK (plus cycles_after_lock) or FAIL.

    The logic's rules are followed per reference cycle, without its pipeline latency of a
    few cycles, except that every count and CAL step takes the cycles the logic spends on
    it. The sampler's pulses drive the pump in every TRACK and LOCK cycle, the ignored ones
    too. CAL holds vctl and vc1 with the injection on for the length of its search. A run
    that reaches max_cycles in neither LOCK nor FAIL is an error, because every state has a
    time-out."""
    if not isinstance(plant, Plant):
        raise ValueError("plant must be a Plant")
    loop = _Loop(plant)
    result = StartupResult(outcome="", cycles=0)
    target = COUNT_CYCLES
    retries = 0

    def enter(name):
        result.events.append((loop.cycle, name))
        return name

    def note(name, count):
        result.counts.append((loop.cycle, name, loop.band, count))
        return count

    def near(count):
        return abs(count - target) <= 1

    # BIAS: clk75 runs at half the reference; the ring and divider are off
    enter("BIAS")
    loop.cycle = BIAS_CYCLES
    for name in loop.trace:
        loop.trace[name].extend(["BIAS" if name == "state" else np.nan] * loop.cycle)
    state = enter("BAND")

    while True:
        if loop.cycle > max_cycles:
            raise RuntimeError(f"no LOCK or FAIL within {max_cycles} reference cycles (state {state})")

        if state == "BAND":
            loop.preset, loop.pfd_on, loop.inject = True, False, False

            def band_count(code):
                loop.band = code
                for _ in range(BAND_COUNT_CYCLES - COUNT_CYCLES - 2):
                    loop.advance("BAND")
                loop.restart_window()
                count = None
                while count is None:
                    loop.advance("BAND")
                    count = loop.window()
                for _ in range(2):
                    loop.advance("BAND")
                return note("BAND", count)

            best, distance = band_search(band_count, plant.bits)
            if distance > BAND_TOLERANCE:
                state = enter("FAIL")
                continue
            loop.band = best
            state = enter("ACQ")

        elif state == "ACQ":
            loop.preset, loop.pfd_on = False, True
            loop.pfd_state = float(wrap(loop.error() + 0.5) - 0.5)
            for _ in range(COUNT_HANDSHAKE - 2):
                loop.advance("ACQ")
            loop.restart_window()
            # a window's count is read two cycles after it closes
            pending, windows, near_run, held = [], 0, False, False
            while not held and windows < ACQ_WINDOWS:
                loop.advance("ACQ")
                count = loop.window()
                if count is not None:
                    pending.append((loop.cycle + 2, count))
                if pending and loop.cycle >= pending[0][0]:
                    count = note("ACQ", pending.pop(0)[1])
                    windows += 1
                    held = near(count) and near_run
                    near_run = near(count)
            if not held:
                state = enter("FAIL")
                continue
            for _ in range(2 * ACQ_HOLD_75):
                loop.advance("ACQ")
                count = loop.window()
                if count is not None:
                    last_count = count
            state = enter("CAL")

        elif state == "CAL":
            loop.pfd_on, loop.inject = False, True
            result.held_errors.append((loop.free_running() / (plant.n * plant.f_ref) - 1) * 1e6)
            search = calibration_search(plant)
            result.searches.append(search)
            for _ in range(search.cycles):
                loop.advance("CAL")
                count = loop.window()
                if count is not None:
                    last_count = count
            if search.end != calibration.FOUND:
                state = enter("FAIL")
                continue
            state = enter("TRACK")
            ignore, age, in_state = IGNORE_CYCLES, 0, 0
            last_decision, run, changes = 0, 0, []

        elif state in ("TRACK", "LOCK"):
            timed, error = loop.sampler(loop.phi())
            # early: the ring's edge leads its rest point, so the pump lowers vctl
            decision = 1 if error > 0 else -1
            age = min(age + 1, POLARITY_STABLE)
            wrong = False
            if ignore > 0:
                ignore -= 1
            elif not timed:
                wrong = True
            else:
                changes.append(int(run != 0 and decision != last_decision))
                del changes[:-LOCK_WINDOW]
                run = 1 if changes[-1] else run + 1
                last_decision = decision
            coarse = run >= COARSE_RUN
            step = plant.track_charge * (COARSE_STEPS if coarse else 1)
            loop.advance(state, track_charge=-decision * step, decision=decision)
            in_state += 1
            count = loop.window()
            if count is not None:
                last_count = note(state, count)

            if state == "TRACK":
                if wrong:
                    state = enter("LOL")
                elif sum(changes) >= LOCK_SIGN_CHANGES and age == POLARITY_STABLE and near(last_count):
                    state = enter("LOCK")
                    retries = 0
                    result.lock_cycle = loop.cycle
                    result.lock_time_us = loop.cycle / plant.f_ref * 1e6
                    result.band = loop.band
                    locked_for = 0
                    if cycles_after_lock == 0:
                        result.outcome = "LOCK"
                        break
                elif in_state >= TRACK_TIMEOUT:
                    state = enter("LOL")
            else:
                locked_for += 1
                if wrong or run > SAME_SIGN_LIMIT or (count is not None and not near(count)):
                    state = enter("LOL")
                elif locked_for >= cycles_after_lock:
                    result.outcome = "LOCK"
                    break

        elif state == "LOL":
            result.lol_events += 1
            if retries == LOL_RETRIES:
                state = enter("FAIL")
            else:
                retries += 1
                state = enter("BAND")

        else:
            result.outcome = "FAIL"
            break

    result.cycles = loop.cycle
    result.trace = {name: np.array(values) for name, values in loop.trace.items()}
    return result


def lock_time_us(plant, **options):
    """Enable to LOCK in microseconds; a run that ends in FAIL is an error."""
    result = simulate(plant, **options)
    if result.outcome != "LOCK":
        raise RuntimeError(f"the sequence ended in {result.outcome} after {result.cycles} reference cycles")
    return result.lock_time_us
