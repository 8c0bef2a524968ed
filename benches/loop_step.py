"""The model against the loop session on its reference phase step, from a local kicks scan."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import kicks
from model import cycle_map, startup

# the scan runs from a little above the session's CAL phase down past the step's reach
SCAN_ABOVE_DEG = 5.0
SCAN_BELOW_DEG = 25.0
SCAN_PHASES = 8
# the scan serves only while the session's lock phase lies this close to its zero
GATE_DEG = 1.0
RESPONSE_CYCLES = 10


def scan_targets(centre, phases=SCAN_PHASES, above=SCAN_ABOVE_DEG, below=SCAN_BELOW_DEG):
    """s0 phases in cycles, from `above` degrees over centre down to `below` degrees under it."""
    return list(np.mod(centre + np.linspace(above, -below, phases) / 360, 1.0))


def local_scan(corner, band, vctl, pw, drive, folder, centre, n, workers=2):
    """(phase, shift) in cycles of single kicks at scan_targets(centre), one kick a run of the ring deck.

    A first run with one kick gives the free ring's crossings, which place the kick of
    every later run at its target."""
    folder = Path(folder)
    setup = (corner, band, vctl, pw, None, None, n)
    probe = kicks.run_kicks(setup, folder / "probe", [kicks.FIRST], drive=drive)
    targets = [(phi - probe["lead"]) % 1.0 for phi in scan_targets(centre)]
    plans = kicks.gap_schedule(probe, targets, len(targets), probe["period"])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda item: kicks.run_kicks(setup, folder / f"kick{item[0]}", item[1], drive=drive),
                             enumerate(plans)))
    runs.append(probe)
    phase = np.concatenate([run["phase_s2"] for run in runs]) + probe["lead"]
    shift = np.concatenate([run["shift"] for run in runs])
    return np.mod(phase, 1.0), shift


def unwrapped(phase, centre):
    return centre + np.mod(np.asarray(phase, dtype=float) - centre + 0.5, 1.0) - 0.5


def local_zero(phase, shift, centre):
    """(zero, beta) where the scan's shift falls through zero nearest centre; None when it does not in the scan."""
    phase = unwrapped(phase, centre)
    order = np.argsort(phase)
    phase, shift = phase[order], np.asarray(shift, dtype=float)[order]
    falling = np.flatnonzero((shift[:-1] > 0) & (shift[1:] <= 0))
    if falling.size == 0:
        return None
    k = int(falling[np.argmin(np.abs(phase[falling] - centre))])
    slope = (shift[k + 1] - shift[k]) / (phase[k + 1] - phase[k])
    return float(phase[k] - shift[k] / slope), float(-slope)


def tracking_fraction(k_ring, target):
    """The model's own tracking step: one pump packet on C1, through the ring's gain, as a share of the frequency."""
    return startup.TRACK_CHARGE / startup.C1 * k_ring / target


def step_response(phase, shift, zero, before, step, n, cycles, track=0.0, offset=0.0, share=1.0, f_ref=150e6):
    """The model's phase at each pulse from the last one before the step, in cycles: the map on the local scan with its own tracking.

    before is the lock phase at that pulse, step the reference step in ring cycles (the phase
    drops by it), offset the share by which the ring was slowed for the last `share` of the
    cycle before the step and stays slowed. Every decision compares the phase with the scan's
    zero, where CAL put the sampler's turn; its packet moves vc1 by track, and vctl follows vc1
    through R1 and C2."""
    phase = unwrapped(phase, before)
    order = np.argsort(phase)
    phase, shift = phase[order], np.asarray(shift, dtype=float)[order]

    def correction(phi):
        if not phase[0] <= phi <= phase[-1]:
            raise ValueError(f"the model's phase {360 * phi:.2f} degrees leaves the scan, "
                             f"{360 * phase[0]:.2f} to {360 * phase[-1]:.2f} degrees")
        return float(np.interp(phi, phase, shift))

    rest = cycle_map.offset_for(correction(before), n)
    lag = 1 - np.exp(-1 / (f_ref * startup.R1 * startup.C2))
    pumped = control = 0.0
    phi = before + n / (1 + rest + offset * share) - n / (1 + rest) - step
    path = [before, phi]
    for _ in range(cycles - 1):
        decision = 1 if phi > zero else -1
        pumped += decision * track
        control += (pumped - control) * lag
        phi = phi + correction(phi) + n / (1 + rest + offset + control) - n
        path.append(phi)
    return np.array(path)


def compare(measured, model, step):
    """Worst difference between the two responses as a share of the step, in %."""
    measured, model = np.asarray(measured, dtype=float), np.asarray(model, dtype=float)
    if measured.shape != model.shape or measured.size < 2 or not step > 0:
        raise ValueError("the responses must have the same length of two or more and the step must be positive")
    return float(np.max(np.abs(measured - model)) / step * 100)
