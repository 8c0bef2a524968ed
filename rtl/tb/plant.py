"""Drynx ring, divider, pump and sampler as seen by the logic, one reference cycle a step."""

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from model.calibration import POLARITY_TIMED
from model.correction import Correction, fold, wrap
from model.cycle_map import locking_range, offset_for, required_correction

F_REF = 150e6
T_REF_PS = 1e12 / F_REF
BANDS = 32
VCTL_MID = 0.6
VCTL_LOW = 0.3
VCTL_HIGH = 0.9
# The largest retard past the wrap that the pulses give, a little beyond the timed
# curve's turn at -beta (1 - advance); the ring's own 1:1 lock runs to about 0.67 ring
# cycles of retard at tt (-4.04%).
WRAP_REACH = 0.75


def ratio(sel34):
    """Ring cycles a reference cycle: 16 with the divide by 4, 12 with the divide by 3."""
    return 16 if sel34 else 12


def period_ps(n):
    return T_REF_PS / n


@dataclass(frozen=True)
class Corner:
    """The sampler's latches against the dly code at one corner, with the ring at its timed zero.

    In the timed state the timing decision turns to early at the code `turn` (a point between
    two codes) and the polarity latch leaves the timed state at `window_end`, per ring cycles
    a reference cycle. Both repeat every ring period of delay; beta is the injection's at
    the zero."""

    name: str
    step_ps: float
    beta: float
    windows: dict

    def window(self, n):
        if n not in self.windows:
            raise ValueError(f"the {self.name} corner has no sampler window at N = {n}")
        return self.windows[n]

    def first_early(self, n):
        """The code that CAL must end on: the lowest one above the turn."""
        return math.ceil(self.window(n)[0])

    def reading(self, phi, zero_phase, dly, n):
        """(early, polarity) at ring phase phi and trim code dly; dly None samples at the turn.

        x is the timed crossing's lead at the sampling instant, in ring cycles. The timing
        latch reads early on the half cycle above each of its turns, the polarity latch the
        timed state on the half cycle below window_end, and the decision is the lead's, turned
        over where the polarity reads the other state, so it repeats every half period of delay."""
        phi, zero_phase = float(phi), float(zero_phase)
        if not (math.isfinite(phi) and math.isfinite(zero_phase)):
            raise ValueError(f"phase and zero must be finite, got {phi!r} and {zero_phase!r}")
        turn, end = self.window(n)
        per_code = self.step_ps / period_ps(n)
        x = phi - zero_phase + (0.0 if dly is None else (dly - turn) * per_code)
        edge = (end - turn) * per_code
        timing = float(wrap(x)) < 0.5
        polarity = POLARITY_TIMED if float(wrap(x - edge + 0.5)) < 0.5 else 1 - POLARITY_TIMED
        return int(timing != (polarity != POLARITY_TIMED)), polarity


# trim steps and the turns of the whole transistor deck locked at f0 = N f_ref
CORNERS = {
    "tt": Corner("tt", 2.15, 1.05, {16: (29.5, 76.5), 12: (46.5, 98.5)}),
    "slow": Corner("slow", 3.34, 0.92, {16: (25.5, 52.5)}),
    "fast": Corner("fast", 1.32, 0.96, {16: (31.5, 112.5)}),
}


def sampler(phi, zero_phase, corner=CORNERS["tt"], dly=None, n=16):
    return corner.reading(phi, zero_phase, dly, n)


@dataclass
class BandTable:
    """Ring frequency per band at vctl's mid point; a higher code adds capacitance."""

    top_hz: float = 3.1e9
    step: float = 0.032
    gain_hz_per_v: float = 470e6

    def __post_init__(self):
        for name in ("top_hz", "step", "gain_hz_per_v"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a finite positive number, got {value!r}")

    def centre(self, band):
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
            raise ValueError(f"band must be an integer from 0 to {BANDS - 1}, got {band!r}")
        return self.top_hz * (1 + self.step) ** -int(band)

    def frequency(self, band, vctl):
        return self.centre(band) + self.gain_hz_per_v * (min(max(vctl, VCTL_LOW), VCTL_HIGH) - VCTL_MID)

    def count(self, band, n, scale=1.0):
        """div_clk cycles over 128 reference cycles with vctl at its mid point."""
        return 128 * scale * self.centre(band) / (n * F_REF)

    def closest(self, n, scale=1.0):
        """The band whose mid-point count lies nearest 128, the one the search must find."""
        counts = [abs(self.count(b, n, scale) - 128) for b in range(BANDS)]
        return int(np.argmin(counts))

    @classmethod
    def holding(cls, band, frequency_hz, offset, **settings):
        """A table whose given band's mid point lies at frequency_hz (1 + offset)."""
        table = cls(**settings)
        table.top_hz = frequency_hz * (1 + offset) * (1 + table.step) ** band
        return table


def timed_curve(beta=1.05, zero_phase=0.2, advance=0.3, points=128):
    """c(phi) with one stable zero on a branch of slope -beta, as the kicks scan shows it.

    Unfolded, the curve falls from beta * advance at `advance` cycles before the zero to
    -beta (1 - advance) a whole cycle later, where it turns back. The pulse resets the
    ring's phase, so the 1:1 lock goes on past the wrap at -0.5, where the tracking loop
    finds its second rest with the polarity inverted."""
    phase = np.arange(points) / points
    lead = wrap(phase - zero_phase + advance) - advance
    return Correction(phase, fold(-beta * lead), kind="linear")


def two_state_curve(strong=0.1, asymmetry=0.04, zero_phase=0.2, points=128):
    """c(phi) with two stable zeros half a ring cycle apart, as a ring with a second state has.

    The second harmonic gives both states; the first makes the one at zero_phase the
    stronger (beta 1.51 against 1.01 with the defaults)."""
    phase = np.arange(points) / points
    shift = (-strong * np.sin(4 * np.pi * (phase - zero_phase))
             - asymmetry * np.sin(2 * np.pi * (phase - zero_phase)))
    return Correction(phase, shift)


TIMED = timed_curve()
TWO_STATES = two_state_curve()


def dead_curve(points=16):
    phase = np.arange(points) / points
    return Correction(phase, np.zeros(points))


def split_map(reading, code):
    """reading with the readings at code alternating early and late in the timed state, so
    that every run of an even number of them is exactly half early."""
    calls = itertools.count()

    def split(at):
        return (next(calls) % 2, 1) if at == code else reading(at)
    return split


def misread_map(reading, code, place):
    """reading with the place-th reading (from 1) of every run of readings at code in the
    other state, its decision turned over."""
    if isinstance(place, bool) or not isinstance(place, int) or place < 1:
        raise ValueError(f"place must be a positive integer, got {place!r}")
    run = {"code": None, "length": 0}

    def misread(at):
        run["length"] = run["length"] + 1 if at == run["code"] else 1
        run["code"] = at
        early, timed = reading(at)
        return (1 - early, 0) if at == code and run["length"] == place else (early, timed)
    return misread


@dataclass
class Controls:
    """The logic's outputs that the plant reads at each pulse."""

    bias_en: int = 0
    band: int = 0
    sel34: int = 1
    preset: int = 0
    pfd_en: int = 0
    inj_en: int = 0
    trk_en: int = 0
    trk_coarse: int = 0
    coarse_steps: int = 8
    dly: int = 0


@dataclass
class Plant:
    """The analog side at one corner.

    ACQ is a type-II loop: vctl follows the PFD with acq_gain a reference cycle, and vc1,
    on which the ring runs once the PFD is off, with the slow pole acq_slow (R1 C1, about
    0.6 us). handover_phase is the ring phase at the first injected pulse, and
    handover_error steps the free-running frequency when tracking starts. A decision_map,
    reading(code) giving (early, timed), takes the sampler's place. misreads is the number
    of injected pulses still to come whose polarity latch reads the other state, which
    turns the decision over with it."""

    table: BandTable = field(default_factory=BandTable)
    corner: Corner = CORNERS["tt"]
    curve: Correction = None
    zero_phase: float = 0.2
    scale: float = 1.0
    acq_gain: float = 1 / 24
    acq_slow: float = 1 / 90
    acq_residual: float = 0.0
    handover_phase: float = 0.3
    handover_error: float = 0.0
    track_step: float = 10e-6
    vctl_lag: float = 1 / 6.4
    sampler_noise: float = 1e-3
    injection_alive: bool = True
    pump_alive: bool = True
    seed: int = 7
    decision_map: object = None
    misreads: int = 0

    def __post_init__(self):
        if self.curve is None:
            self.curve = TIMED if self.corner.beta == 1.05 else timed_curve(self.corner.beta, self.zero_phase)
        self.rng = np.random.default_rng(self.seed)
        self.dead = dead_curve()
        self.theta = 0.0
        self.vctl = VCTL_MID
        self.vc1 = VCTL_MID
        self.early = 0
        self.polarity = POLARITY_TIMED
        self.injecting = False
        self.injecting_before = False
        self.tracking = False
        self.history = []
        self.frequency = 0.0
        self.delta = 0.0
        self.n = 16
        self.harmonic = 16
        self.offset = 0.0

    def ring_frequency(self, band):
        return self.scale * self.table.frequency(band, self.vctl)

    def free_running_error(self, band):
        """The ring's frequency with vctl at vc1, as a fraction above N f_ref."""
        return self.scale * self.table.frequency(band, self.vc1) / (self.n * F_REF) - 1

    def _step_vc1(self, fraction):
        volts = fraction * (self.n * F_REF) / (self.scale * self.table.gain_hz_per_v)
        self.vctl += volts
        self.vc1 += volts

    def pulse(self, controls, reference=True):
        """One reference cycle from this pulse: returns the ring phase just after it and
        the ring frequency until the next one (cycles, Hz)."""
        self.n = ratio(controls.sel34)
        if not controls.bias_en:
            self.frequency = 0.0
            self.injecting = False
            self.history.clear()
            return self.theta, 0.0

        if controls.preset:
            self.vctl = self.vc1 = VCTL_MID
        elif controls.pfd_en:
            target = self.n * F_REF * (1 + self.acq_residual) / self.scale
            wanted = VCTL_MID + (target - self.table.centre(controls.band)) / self.table.gain_hz_per_v
            wanted = min(max(wanted, VCTL_LOW), VCTL_HIGH)
            self.vctl += (wanted - self.vctl) * self.acq_gain
            self.vc1 += (wanted - self.vc1) * self.acq_slow

        injecting = bool(controls.inj_en and reference)
        if injecting and not self.injecting:
            self.theta = math.floor(self.theta) + self.handover_phase
            self.history.clear()
        self.injecting_before = self.injecting
        self.injecting = injecting
        tracking = bool(injecting and controls.trk_en)
        if tracking and not self.tracking and self.handover_error:
            self._step_vc1(self.handover_error)
        self.tracking = tracking
        frequency = self.ring_frequency(controls.band)

        self.delta = self.n * F_REF / frequency - 1
        self.frequency = frequency
        natural = frequency / F_REF
        if injecting:
            phi = float(wrap(self.theta))
            curve = self.curve if self.injection_alive else self.dead
            correction = self._correction(float(curve(phi)), natural)
            after = self.theta + correction
            following = after + natural
            self.harmonic = round(natural + correction)
            measured = phi + self.rng.normal(0.0, self.sampler_noise)
            self.early, self.polarity = self.corner.reading(measured, self.zero_phase, controls.dly, self.n)
            if self.decision_map is not None:
                early, timed = self.decision_map(controls.dly)
                self.early, self.polarity = early, POLARITY_TIMED if timed else 1 - POLARITY_TIMED
            if self.misreads > 0:
                self.early, self.polarity = 1 - self.early, 1 - self.polarity
                self.misreads -= 1
            self.history.append(phi)
            del self.history[:-16]
        else:
            after = self.theta
            following = self.theta + natural
            self.harmonic = max(1, round(natural))
            self.history.clear()
        self.offset = self.harmonic * F_REF / frequency - 1

        if tracking and not controls.pfd_en and self.pump_alive:
            size = self.track_step * (controls.coarse_steps if controls.trk_coarse else 1)
            volts = size * frequency / (self.scale * self.table.gain_hz_per_v)
            self.vc1 += -volts if self.early else volts
            self.vc1 = min(max(self.vc1, VCTL_LOW), VCTL_HIGH)
        if not (controls.preset or controls.pfd_en):
            self.vctl += (self.vc1 - self.vctl) * self.vctl_lag

        self.theta = following
        return after, (following - after) * F_REF

    def _timed_branch(self):
        """(locking range at N = 16, branch) of the curve, kept while the curve stays the same."""
        if getattr(self, "_cached", (None,))[0] is not self.curve:
            self._cached = (self.curve, locking_range(self.curve, 16), self.curve.branch(self.zero_phase))
        return self._cached[1:]

    def _correction(self, folded, natural):
        """The pulse's shift in ring cycles, folded or a whole cycle from it.

        The curve is folded into one cycle, which leaves open how many ring cycles a pulse
        lets through. The pulses keep the ring at the harmonic they held at the last pulse
        while a shift within WRAP_REACH of the wrap gives it, as the ring's 1:1 lock runs on
        past the wrap; a first pulse, or one that no such shift lets keep it, takes the
        nearest harmonic (N + 1 for a ring at 17/16)."""
        if not self.injecting_before:
            return folded
        choices = [folded] + [folded + k for k in (-1, 1) if abs(folded + k) <= WRAP_REACH]
        return min(choices, key=lambda shift: abs(natural + shift - self.harmonic))

    def locking_range(self):
        """The range about the held harmonic, from the one at N = 16.

        Its edges are levels of the correction, the same at every harmonic, so the model's
        search runs once a curve."""
        (minus, plus), _ = self._timed_branch()
        return (-offset_for(required_correction(-minus, 16), self.harmonic),
                offset_for(required_correction(plus, 16), self.harmonic))

    def locked(self):
        """Injection on and alive, the phase at the pulse on the timed zero's branch, the
        offset from the held harmonic inside its locking range and the phase within a tenth
        of a cycle of where it was 16 pulses ago. Past the wrap the ring's 1:1 lock goes on,
        but it is not the timed one."""
        if not (self.injecting and self.injection_alive) or len(self.history) < 16:
            return False
        minus, plus = self.locking_range()
        if not -minus < self.offset < plus:
            return False
        _, branch = self._timed_branch()
        if float(wrap(self.history[-1] - branch["start"])) > branch["span"]:
            return False
        travel = np.unwrap(np.asarray(self.history) * 2 * np.pi) / (2 * np.pi)
        return bool(abs(travel[-1] - travel[0]) < 0.1)

    def past_the_wrap(self):
        """Move the ring just past the timed branch's wrap, where the tracking loop has its
        second rest: phase half a cycle from the zero and vc1 where the pulses hold it."""
        phase = self.zero_phase + 0.52
        correction = float(self.curve(phase))
        delta = offset_for(correction - 1 if correction > 0 else correction, self.n)
        self.theta = math.floor(self.theta) + phase
        self._step_vc1(-delta / (1 + delta))

    def state(self):
        """0 or 1: whether the phase at the pulse lies within a quarter cycle of the timed zero."""
        return int(float(wrap(self.theta - self.zero_phase + 0.25)) >= 0.5)
