"""Drynx ring, divider, pump and sampler as seen by the logic, one reference cycle a step."""

import math
from dataclasses import dataclass, field

import numpy as np

from model.correction import Correction, wrap
from model.cycle_map import locking_range, offset_for, required_correction, step

F_REF = 150e6
T_REF_PS = 1e12 / F_REF
BANDS = 32
VCTL_MID = 0.6
VCTL_LOW = 0.3
VCTL_HIGH = 0.9


def ratio(sel34):
    """Ring cycles a reference cycle: 16 with the divide by 4, 12 with the divide by 3."""
    return 16 if sel34 else 12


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


def two_state_curve(strong=0.1, asymmetry=0.04, zero_phase=0.2, points=128):
    """c(phi) with two stable zeros half a ring cycle apart, the tail's two lock states.

    The second harmonic gives both states; the first makes the one at zero_phase the
    stronger (beta 1.51 against 1.01 with the defaults), as the kicks scan shows."""
    phase = np.arange(points) / points
    shift = (-strong * np.sin(4 * np.pi * (phase - zero_phase))
             - asymmetry * np.sin(2 * np.pi * (phase - zero_phase)))
    return Correction(phase, shift)


TWO_STATES = two_state_curve()
RANGES = {}


def dead_curve(points=16):
    phase = np.arange(points) / points
    return Correction(phase, np.zeros(points))


def sampler(phi, zero_phase):
    """(early, polarity) of the two latches at ring phase phi.

    The timing latch splits the cycle at the stable zero and half a cycle on, the polarity
    latch at a quarter cycle either side; the decision is their exclusive or."""
    phi = float(phi)
    zero_phase = float(zero_phase)
    if not (math.isfinite(phi) and math.isfinite(zero_phase)):
        raise ValueError(f"phase and zero must be finite, got {phi!r} and {zero_phase!r}")
    timing = float(wrap(phi - zero_phase)) < 0.5
    polarity = float(wrap(phi - zero_phase + 0.25)) >= 0.5
    return int(timing != polarity), int(polarity)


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


@dataclass
class Plant:
    table: BandTable = field(default_factory=BandTable)
    curve: Correction = TWO_STATES
    zero_phase: float = 0.2
    scale: float = 1.0
    acq_gain: float = 1 / 24
    acq_residual: float = 1e-3
    handover_phase: float = 0.3
    handover_error: float = 0.0
    track_step: float = 10e-6
    vctl_lag: float = 1 / 6.4
    sampler_noise: float = 1e-3
    injection_alive: bool = True
    pump_alive: bool = True
    seed: int = 7

    def __post_init__(self):
        self.rng = np.random.default_rng(self.seed)
        self.dead = dead_curve()
        self.theta = 0.0
        self.vctl = VCTL_MID
        self.vc1 = VCTL_MID
        self.early = 0
        self.polarity = 0
        self.injecting = False
        self.history = []
        self.frequency = 0.0
        self.delta = 0.0
        self.n = 16
        self.harmonic = 16
        self.offset = 0.0

    def ring_frequency(self, band):
        return self.scale * self.table.frequency(band, self.vctl)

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
            self.vctl += (min(max(wanted, VCTL_LOW), VCTL_HIGH) - self.vctl) * self.acq_gain
            self.vc1 = self.vctl

        frequency = self.ring_frequency(controls.band)
        injecting = bool(controls.inj_en and reference)
        if injecting and not self.injecting:
            self.theta = math.floor(self.theta) + self.handover_phase
            if self.handover_error:
                shift = self.handover_error * frequency / (self.scale * self.table.gain_hz_per_v)
                self.vctl += shift
                self.vc1 += shift
                frequency = self.ring_frequency(controls.band)
            self.history.clear()
        self.injecting = injecting

        # The pulses hold the ring at the harmonic of the reference nearest its frequency,
        # which is N + 1 for a ring at 17/16: only the count tells it from N.
        self.delta = self.n * F_REF / frequency - 1
        self.harmonic = max(1, round(frequency / F_REF))
        self.offset = self.harmonic * F_REF / frequency - 1
        self.frequency = frequency
        if injecting:
            phi = float(wrap(self.theta))
            curve = self.curve if self.injection_alive else self.dead
            after = self.theta + float(curve(phi))
            following = self.theta - phi + float(step(phi, self.offset, curve, self.harmonic)) + self.harmonic
            measured = phi + self.rng.normal(0.0, self.sampler_noise)
            self.early, self.polarity = sampler(measured, self.zero_phase)
            self.history.append(phi)
            del self.history[:-16]
        else:
            after = self.theta
            following = self.theta + frequency / F_REF
            self.history.clear()

        if injecting and controls.trk_en and not controls.pfd_en and self.pump_alive:
            size = self.track_step * (controls.coarse_steps if controls.trk_coarse else 1)
            volts = size * frequency / (self.scale * self.table.gain_hz_per_v)
            self.vc1 += -volts if self.early else volts
            self.vc1 = min(max(self.vc1, VCTL_LOW), VCTL_HIGH)
        if not (controls.preset or controls.pfd_en):
            self.vctl += (self.vc1 - self.vctl) * self.vctl_lag

        self.theta = following
        return after, (following - after) * F_REF

    def locking_range(self):
        """The range about the held harmonic, from the one at N = 16.

        Its edges are levels of the correction, the same at every harmonic, so the model's
        search runs once a curve."""
        key = id(self.curve)
        if key not in RANGES:
            RANGES[key] = locking_range(self.curve, 16)
        minus, plus = RANGES[key]
        return (-offset_for(required_correction(-minus, 16), self.harmonic),
                offset_for(required_correction(plus, 16), self.harmonic))

    def locked(self):
        """Injection on and alive, the offset from the held harmonic inside the locking range
        and the phase at the pulse within a tenth of a cycle of where it was 16 pulses ago."""
        if not (self.injecting and self.injection_alive) or len(self.history) < 16:
            return False
        minus, plus = self.locking_range()
        if not -minus < self.offset < plus:
            return False
        travel = np.unwrap(np.asarray(self.history) * 2 * np.pi) / (2 * np.pi)
        return bool(abs(travel[-1] - travel[0]) < 0.1)

    def state(self):
        """0 or 1: the lock state whose basin holds the phase at the pulse."""
        return sampler(wrap(self.theta), self.zero_phase)[1]
