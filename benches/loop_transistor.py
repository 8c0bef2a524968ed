"""The loop's transistor run: every block as transistors, started in lock, with a reference phase step."""

import re
from pathlib import Path

import numpy as np

from benches import judge, measure, spice
from benches.loop_kicks import window_point, window_zeros
from benches.loop_ring import error_ppm, free_frequency
from benches.loop_settle import (EDGE, F_REF, VC1_AGREEMENT, band_bits, cpu_seconds, decisions, pulse_centres,
                                 pump_agreement, reference_pwl, vc1_steps)
from model import cycle_map

TRANSISTOR_DECK = Path(__file__).resolve().parent / "loop.sp"

TRANSISTOR_CYCLES = 10
STEP_AFTER = 3
STEP_DEGREES = 10.0
# Decisions this close to the zero are not judged by their sign: CAL leaves the sampler's
# turn up to half a trim step from it (1.5 degrees at slow), and the transistor ring's zero
# sits a little off the kicks deck's.
TURN_TOLERANCE_DEG = 3.5
TRANSISTOR_FIRST_EDGE = 4e-9
# the probe run for the ring's start: its end, and the start-up left out of it
PROBE_STOP = 3.5e-9
PROBE_SETTLE = 1.5e-9

PHASES = tuple(f"ph{k}" for k in range(8))


def transistor_text(setup, vctl, vc1, first_edge, stop):
    """The whole transistor deck from vctl and vc1, its reference's first rising edge at first_edge."""
    target, vdd = setup["target"], setup["vdd"]
    step = STEP_DEGREES / 360 / target
    text = TRANSISTOR_DECK.read_text()
    pwl = reference_pwl(vdd, first_edge, TRANSISTOR_CYCLES + 1, STEP_AFTER, step)
    text = re.sub(r"^vref .*$", pwl, text, flags=re.MULTILINE)
    text = re.sub(r"^\.ic .*$", f".ic v(vctl)={vctl:.6f} v(xdut.vc1)={vc1:.6f}", text, flags=re.MULTILINE)
    params = band_bits(setup["band"])
    params.update(bpw1=(setup["pw"] >> 1) & 1, bpw0=setup["pw"] & 1, dly=setup["dly"], bsel34=setup["sel34"],
                  tstep=f"{1 / (50 * target):.4g}", tstop=f"{stop:.6g}")
    return spice.set_params(text, params)


def first_edge_for(data, setup, phase_start, earliest=TRANSISTOR_FIRST_EDGE):
    """First reference edge, at or after earliest, that puts the first pulse centre at phase_start.

    data is a probe run of the same deck that ends before any reference edge: the ring
    starts from the chip's operating point the same way in both runs."""
    t = data["time"]
    s2 = data["v(xdut.s2p)"] - data["v(xdut.s2n)"]
    kept = t >= PROBE_SETTLE
    edges = measure.crossings(t[kept], s2[kept], 0.0, "rise")
    if edges.size < 4:
        raise spice.SimulationError(f"the probe run's ring gives {edges.size} rising crossings on s2")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    # s0's phase at a pulse centre, extrapolated from s2's last crossing
    centre = earliest + EDGE / 2 + setup["pulse_delay"]
    phase = (centre - edges[-1]) * frequency + setup["s2_offset"]
    return earliest + ((phase_start - phase) % 1.0) / frequency


def cycles_between(edges, start, stop):
    index = np.arange(edges.size, dtype=float)
    if start < edges[0] or stop > edges[-1]:
        raise ValueError("the edges do not cover the judged cycles")
    return float(np.interp(stop, edges, index) - np.interp(start, edges, index))


def analyse_transistor(data, setup, correction):
    n, target, vdd = setup["n"], setup["target"], setup["vdd"]
    t = data["time"]
    s2 = data["v(xdut.s2p)"] - data["v(xdut.s2n)"]
    t_pulse = pulse_centres(t, data["v(xdut.inj_p)"], vdd)
    if t_pulse.size < TRANSISTOR_CYCLES + 1:
        raise ValueError(f"{t_pulse.size} pulses, {TRANSISTOR_CYCLES + 1} needed")
    t_pulse = t_pulse[:TRANSISTOR_CYCLES + 1]
    # counted in reference cycles whose bounds sit between the ring's edges, since s2's
    # crossing can fall within the reference step of a pulse
    ring = judge.cycle_counts(measure.crossings(t, s2, 0.0, "rise"), t_pulse)

    edges, counts, worst = {}, {}, 0.0
    for name in PHASES:
        edges[name] = measure.crossings(t, data[f"v({name})"], vdd / 2, "rise")
        counts[name] = judge.cycle_counts(edges[name], t_pulse)
        error = cycles_between(edges[name], t_pulse[0], t_pulse[-1]) / (n * TRANSISTOR_CYCLES) - 1
        worst = max(worst, abs(error) * 1e6)
    locked = bool(np.all(ring == n) and all(np.all(c == n) for c in counts.values()))

    supplies = [(data["i(vvcc)"], data["v(vcc)"]), (data["i(vvdd)"], data["v(vdd)"])]
    power = measure.mean_power(t, supplies, t_pulse[0], t_pulse[-1])

    # Ring phase at each pulse centre, from a line through s2's crossings before the pulse, as
    # the kicks read it: s2's first crossing after the pulse centre already carries part of
    # the pulse's correction, and an interpolation across it read a 10 degree step as 3.8.
    before, _ = measure.kick_shifts(t, s2, t_pulse, period=1 / target)
    phase = np.unwrap(2 * np.pi * before) / (2 * np.pi) + setup["s2_offset"]
    wrapped = np.mod(phase, 1.0)
    stable = [phi for phi, beta in zip(*window_zeros(correction, setup["window"])) if 0 < beta < 2]
    if not stable:
        raise ValueError("the correction curve has no stable zero inside the kicks window")
    zero = min(stable, key=lambda phi: abs((wrapped[STEP_AFTER] - phi + 0.5) % 1.0 - 0.5))
    error = (wrapped - zero + 0.5) % 1.0 - 0.5

    # A decision is right when it says early while the ring leads the zero that CAL put the
    # sampler's turn on, and late while it lags; within TURN_TOLERANCE_DEG of the zero it is
    # not judged by its sign. In the step's cycle the ring leads by the step itself. Every
    # judged decision must also fit one turn, early at every phase above it and late at every
    # phase below, and vc1 must step the decision's way. The first pulse, where the ring's
    # start may still settle, is not judged.
    decided = decisions(t, data["v(early)"], data["v(late)"], t_pulse, vdd)[:TRANSISTOR_CYCLES]
    free_ppm = error_ppm(setup["curve"], float(np.mean(data["v(vctl)"])), setup["rest"])
    moved = 360 * (phase[:TRANSISTOR_CYCLES] - phase[STEP_AFTER])
    lead_deg = 360 * error[:TRANSISTOR_CYCLES]
    right = np.where(np.abs(lead_deg) > TURN_TOLERANCE_DEG, np.sign(lead_deg), 0).astype(int)
    right[0] = 0
    right[STEP_AFTER + 1] = int(np.sign(STEP_DEGREES))
    agree = int(np.count_nonzero((decided != 0) & (right != 0) & (decided == right)))
    disagree = int(np.count_nonzero((decided != 0) & (right != 0) & (decided != right)))
    judged = np.arange(TRANSISTOR_CYCLES) >= 1
    early_at = moved[judged & (decided == 1)]
    late_at = moved[judged & (decided == -1)]
    one_turn = bool(early_at.size and late_at.size and early_at.min() > late_at.max())
    steps = vc1_steps(t, data["v(xdut.vc1)"], t_pulse)[:TRANSISTOR_CYCLES]
    pumped, pump_counted = pump_agreement(steps[1:], decided[1:])
    pump_ok = pump_counted > 0 and pumped >= VC1_AGREEMENT * pump_counted
    sign_ok = agree > 0 and disagree == 0 and one_turn and pump_ok

    step = STEP_DEGREES / 360
    response = phase[STEP_AFTER + 1:] - phase[STEP_AFTER]
    figures = {
        "locked": int(locked and sign_ok),
        "counts_locked": int(locked),
        "ring_cycles": ring,
        "edges": counts,
        "freq_err_ppm": worst,
        "power_mw": power * 1e3,
        "early": int(np.count_nonzero(decided == 1)),
        "late": int(np.count_nonzero(decided == -1)),
        "decisions_agreeing": agree,
        "decisions_disagreeing": disagree,
        "one_turn": int(one_turn),
        "turn_between_deg": (float(late_at.max()) if late_at.size else float("nan"),
                             float(early_at.min()) if early_at.size else float("nan")),
        "vc1_agreeing": pumped,
        "vc1_counted": pump_counted,
        "correction_sign_ok": int(sign_ok),
        "free_running_ppm": free_ppm,
        "phase_deg": 360 * wrapped,
        "phase_error_deg": 360 * error,
        "zero_deg": 360 * zero,
        "step_response_deg": 360 * response,
        "step_own_deg": 360 * float(response[0]),
        "vctl_end_v": float(np.mean(data["v(vctl)"][t >= t_pulse[-2]])),
    }
    delta = n * F_REF / free_frequency(setup["curve"], float(np.mean(data["v(vctl)"]))) - 1
    found = window_point(delta, correction, n, setup["window"])
    if found is None:
        raise ValueError(f"the correction curve has no stable fixed point inside the kicks window at delta {delta:.6g}")
    predicted = cycle_map.run(found[0] + step, delta, correction, n, response.size - 1) - found[0]
    figures["model_step_response_deg"] = 360 * predicted
    figures["step_err_pct"] = float(np.max(np.abs(response - predicted)) / step * 100)
    return figures


def run_transistor(folder, probe, setup, end, correction):
    """A probe run for the ring's start, then the transistor run placed by it; figures and CPU seconds."""
    before = cpu_seconds()
    spice.run(probe, Path(folder) / "probe", corner=setup.get("corner"), name="loop")
    first = first_edge_for(spice.read_table(Path(folder) / "probe" / "loop.txt"), setup, end["lock_phase_deg"] / 360)
    stop = first + (TRANSISTOR_CYCLES + 1) / F_REF + STEP_DEGREES / 360 / setup["target"]
    spice.run(transistor_text(setup, end["vctl_end_v"], end["vc1_end_v"], first, stop), folder,
              corner=setup.get("corner"), name="loop")
    cpu = cpu_seconds() - before
    return analyse_transistor(spice.read_table(Path(folder) / "loop.txt"), setup, correction), cpu
