"""The loop session's verdict and figures, read from its table and the driver's record."""

import numpy as np

from benches import judge, loop_session, measure, refbuf
from benches import loop_figures as figures_of
from benches.loop_session import F_REF, FREE_START, FREE_STOP, INJECTION_EDGE, SPUR_CYCLES

# a decision's pulse comes after samp_clk, which leads its injection pulse by well under this
DECISION_LEAD = 1e-9
# the released loop starts slow of its rest, so its decisions read late, as does the step's first cycle
OFFSET_SIGN = -1


class SessionError(ValueError):
    """The session's table or record cannot be read as a loop session."""


def column(table, name):
    if name not in table:
        raise SessionError(f"the session's table has no {name}")
    return np.asarray(table[name], dtype=float)


def pulse_edges(centres, first_edge=INJECTION_EDGE):
    """The reference edge of each pulse: one a cycle from first_edge, none missing."""
    spacing = np.diff(centres) * F_REF
    if np.any(np.abs(spacing - 1) > 0.02):
        k = int(np.argmax(np.abs(spacing - 1)))
        raise SessionError(f"pulses {k} and {k + 1} lie {spacing[k]:.4f} reference periods apart")
    return first_edge + np.arange(centres.size)


def pulse_phases(table, record, plan):
    """(t, pulse centres, widths, their reference edges, s0's phase at each in cycles unwrapped, lead)."""
    period = 1 / (plan.n * F_REF)
    t = column(table, "time")
    s0 = column(table, "v(xdut.s0p)") - column(table, "v(xdut.s0n)")
    s2 = column(table, "v(xdut.s2p)") - column(table, "v(xdut.s2n)")
    centres, widths = figures_of.pulse_centres(t, column(table, "v(xdut.inj_p)"), record.vdd)
    lead = figures_of.stage_lead(t, s0, s2, FREE_START, FREE_STOP)
    phase = np.unwrap(2 * np.pi * judge.branch_phase(t, s2, centres, period, lead)) / (2 * np.pi)
    return t, centres, widths, pulse_edges(centres), phase, lead


def analyse_cal(table, record, plan):
    """The ring's phase at the pulse over CAL's readings, from a table that reaches CAL's end."""
    _, _, _, edges_of, phase, _ = pulse_phases(table, record, plan)
    cal = [r for r in record.readings if r["kind"] == "cal"]
    if not cal:
        raise SessionError("the record holds no CAL reading")
    index = [int(np.flatnonzero(edges_of == r["edge"])[0]) for r in cal if np.any(edges_of == r["edge"])]
    if len(index) != len(cal):
        raise SessionError("a CAL reading has no pulse in the table")
    cal_phase = phase[index]
    return {"cal_readings": len(cal), "cal_phase_deg": float(360 * np.mod(np.mean(cal_phase), 1.0)),
            "cal_phase_spread_deg": float(360 * np.ptp(cal_phase))}, cal_phase


def analyse(table, record, plan, gain):
    """Figures of one session and the reasons it is not locked (none when it is)."""
    n, vdd = plan.n, record.vdd
    target = n * F_REF
    period = 1 / target
    t, centres, widths, edges_of, phase, lead = pulse_phases(table, record, plan)
    s2 = column(table, "v(xdut.s2p)") - column(table, "v(xdut.s2n)")
    vctl, vc1 = column(table, "v(vctl)"), column(table, "v(xdut.vc1)")
    found = {"pulses": int(centres.size)}
    reasons = []

    # pulse width of the default code
    low, high = refbuf.window(period)
    width = float(np.median(widths))
    found["pw_width_ps"] = width * 1e12
    found["pw_width_t"] = width / period
    if not low <= width <= high:
        reasons.append(f"the pulse is {width * 1e12:.1f} ps wide, outside {low * 1e12:.1f} to {high * 1e12:.1f} ps")

    # phase at every pulse, s0's, read from s2's crossings before the pulse as the kicks read it
    found["s0_lead_deg"] = 360 * lead
    found["free_error_ppm"] = (record.free["f_hz"] / target - 1) * 1e6
    found["vctl_start_v"] = record.free["vctl_start"]
    found["vctl_free_v"] = record.free["vctl"]

    def at(edge):
        where = np.flatnonzero(edges_of == edge)
        if where.size != 1:
            raise SessionError(f"no pulse of reference edge {edge}")
        return int(where[0])

    # CAL
    cal = [r for r in record.readings if r["kind"] == "cal"]
    found["cal_outcome"] = record.cal.end
    found.update(analyse_cal(table, record, plan)[0])
    if record.cal.end != "found":
        reasons.append(f"CAL's search ended in {record.cal.end}: {'; '.join(record.cal.misses)}")
        return found, reasons
    found["dly_code"] = record.cal.final

    # rest search
    found["rest_ppm"] = record.rest["ppm"]
    found["rest_vctl_v"] = record.rest["vctl"]
    found["track_start_ppm"] = record.rest["start_ppm"]
    rest_reads = [r for r in record.readings if r["kind"] == "rest"]
    if any(not r["timed"] for r in cal[-1:] + rest_reads):
        reasons.append("the polarity latch read the other state in the rest search")
    low, high = record.rest["bracket_ppm"]
    if low <= -loop_session.REST_SPAN_PPM or high >= loop_session.REST_SPAN_PPM:
        reasons.append(f"the rest search read one way from 0 to {low if high < 0 else high:+.0f} ppm: its turn lies "
                       f"beyond +-{loop_session.REST_SPAN_PPM:.0f} ppm of CAL's vctl")

    # TRACK
    first, last = at(record.track_edge), at(record.track_end)
    cycles = last - first
    found["track_cycles"] = cycles
    pulses = centres[first:last + 1]
    bounds = pulses - DECISION_LEAD
    decided = figures_of.decisions(t, column(table, "v(early)"), column(table, "v(late)"), bounds, vdd)
    steps = figures_of.vc1_steps(t, vc1, bounds)
    agreeing, counted = figures_of.pump_agreement(steps, decided)
    found.update(early=int(np.count_nonzero(decided == 1)), late=int(np.count_nonzero(decided == -1)),
                 vc1_agreeing=agreeing, vc1_counted=counted, decisions=" ".join(f"{d:+d}" for d in decided))
    if counted == 0 or agreeing < figures_of.VC1_AGREEMENT * counted:
        reasons.append(f"vc1 stepped the decisions' way in {agreeing} of {counted} cycles")
    if decided[0] != OFFSET_SIGN:
        reasons.append(f"the step's first cycle read {decided[0]:+d}, not the step's sign {OFFSET_SIGN:+d}")
    crossed = figures_of.crossing_cycle(np.interp(bounds, t, vc1)[:cycles], record.rest["vctl"], OFFSET_SIGN)
    found["vc1_crossed_cycle"] = -1 if crossed is None else crossed
    one, both, turn = figures_of.one_way(decided, figures_of.ONE_WAY_FROM, crossed, OFFSET_SIGN)
    found["one_way"], found["both_after"] = int(one), int(both)
    # vctl lags vc1 by about seven cycles, so a turn much later than that puts the loop's own
    # rest away from the rest search's; it is printed, since it judges the search, not the loop
    found["turn_after_crossing"] = -1 if turn is None else turn
    if crossed is None:
        reasons.append("vc1 did not reach the rest point in TRACK")
    if not one:
        reasons.append(f"from cycle {figures_of.ONE_WAY_FROM} until vc1 reached the rest the decisions did not all read "
                       f"{OFFSET_SIGN:+d}")
    if not both:
        reasons.append("after vc1 reached the rest the decisions did not take both signs")

    track_phase = phase[first:last + 1]
    lock = figures_of.settled(track_phase[-(figures_of.JUDGED + 1):], figures_of.JUDGED + 1)
    found["lock_spread_deg"], found["lock_growth_deg"] = lock["spread_deg"], lock["growth_deg"]
    found["lock_phase_deg"] = float(360 * np.mod(np.mean(track_phase[-(figures_of.JUDGED + 1):]), 1.0))
    if not lock["settled"]:
        reasons.append(f"the phase at the pulse spreads by {lock['spread_deg']:.2f} degrees (growth "
                       f"{lock['growth_deg']:+.2f}) over the last {figures_of.JUDGED} cycles")
    ring = figures_of.cycle_counts(measure.crossings(t, s2, 0.0, "rise"), pulses)
    rises = {name: measure.crossings(t, column(table, f"v({name})"), vdd / 2, "rise") for name in figures_of.PHASES}
    falls = {name: measure.crossings(t, column(table, f"v({name})"), vdd / 2, "fall") for name in figures_of.PHASES}
    short = [name for name in figures_of.PHASES if np.any(figures_of.cycle_counts(rises[name], pulses) != n)]
    found["ring_counts_ok"] = int(np.all(ring == n))
    found["phase_counts_ok"] = int(not short)
    if np.any(ring != n):
        reasons.append(f"s2 made {' '.join(str(c) for c in ring)} cycles in TRACK's reference cycles")
    if short:
        reasons.append(f"{', '.join(short)} did not give {n} rising edges in every TRACK cycle")

    # figures of the locked cycles
    window = pulses[-(figures_of.JUDGED + 1):]
    span = pulses[-(figures_of.FREQUENCY_CYCLES + 1):]
    found["freq_err_ppm"] = max(abs(figures_of.frequency_error_ppm(rises[name], span[0], span[-1], n,
                                                                   figures_of.FREQUENCY_CYCLES))
                                for name in figures_of.PHASES)
    found["power_mw"] = 1e3 * measure.mean_power(t, [(column(table, "i(vvcc)"), column(table, "v(vcc)")),
                                                    (column(table, "i(vvdd)"), column(table, "v(vdd)"))],
                                                 window[0], window[-1])
    worst = 0.0
    for kind in (rises, falls):
        error, _ = figures_of.spacing_errors([kind[name] for name in figures_of.PHASES], window[0],
                                             window[-1] - period, period)
        worst = max(worst, abs(error))
    found["spacing_err_ps"] = worst * 1e12
    duty = [figures_of.duty_cycle(rises[name], falls[name], window[0], figures_of.JUDGED * n - 1)
            for name in figures_of.PHASES]
    found["duty_low_pct"], found["duty_high_pct"] = 100 * min(duty), 100 * max(duty)

    # the pulses' after-effect: the ring between pulses against the late free run at the same vctl
    if not record.late_free:
        raise SessionError("the record holds no late free run for the after-effect")
    between = figures_of.between_pulses(t, s2, window)
    held = float(np.mean(vctl[(t >= window[0]) & (t <= window[-1])]))
    free = record.late_free["f_hz"] + gain * (held - record.late_free["vctl"])
    found["after_effect_ppm"] = (between / free - 1) * 1e6
    found["late_free_error_ppm"] = (record.late_free["f_hz"] / target - 1) * 1e6
    found["vctl_lock_v"] = held
    found["lock_window"] = (float(window[0]), float(window[-1]))

    # the step's response, from the last pulse before it
    found["step_before"] = float(phase[first - 1])
    found["step_response"] = phase[first - 1:first + 11] - phase[first - 1]
    moved = [when for when, _ in record.hold]
    found["step_share"] = float((pulses[0] - moved[-1]) * F_REF)

    # the spur segment, after decisions of both signs
    if record.spur_edge is not None:
        start = centres[at(record.spur_edge)]
        inside = t[(t >= start) & (t <= start + SPUR_CYCLES / F_REF)]
        if inside.size < 2:
            raise SessionError("the table holds no spur segment")
        found["spur_step_ps"] = float(np.max(np.diff(inside))) * 1e12
        step = period / loop_session.SPUR_POINTS
        if not both:
            found["spur_note"] = "not read: TRACK showed no decisions of both signs"
        elif found["spur_step_ps"] > 1.001 * step * 1e12:
            found["spur_note"] = (f"not read: a step of {found['spur_step_ps']:.3f} ps in the spur segment, over "
                                  f"1/{loop_session.SPUR_POINTS} of a ring cycle")
        else:
            levels = []
            for name in figures_of.PHASES:
                after = rises[name][rises[name] > start]
                levels.append(figures_of.spur_dbc(after, n, SPUR_CYCLES))
            found["spur_dbc"] = max(levels)
            found["spur_phase"] = figures_of.PHASES[int(np.argmax(levels))]
    return found, reasons


def transient_rows(table, record, plan, found):
    """One row a pulse for the lock-transient plot: edge, time, state, phase, vctl, vc1, decision and code."""
    t, centres, _, edges_of, phase, _ = pulse_phases(table, record, plan)
    vctl, vc1 = column(table, "v(vctl)"), column(table, "v(xdut.vc1)")
    readings = {r["edge"]: r for r in record.readings}
    track = {}
    if record.track_edge is not None and "decisions" in found:
        track = {record.track_edge + k: int(d) for k, d in enumerate(found["decisions"].split())}
    rows = []
    for edge, centre, phi in zip(edges_of, centres, phase):
        reading = readings.get(int(edge))
        if edge in track:
            state, decision, code = "track", track[edge], record.cal.final
        elif reading is not None:
            state = reading["kind"]
            decision = 1 if reading["early"] else -1
            code = reading.get("code", record.cal.final)
        else:
            state = "spur" if record.spur_edge is not None and edge >= record.spur_edge else "settle"
            decision, code = 0, -1
        rows.append({"edge": int(edge), "time_ns": centre * 1e9, "state": state,
                     "phase_deg": float(360 * (phi - phase[0]) + 360 * np.mod(phase[0], 1.0)),
                     "vctl_mv": 1e3 * float(np.interp(centre, t, vctl)), "vc1_mv": 1e3 * float(np.interp(centre, t, vc1)),
                     "decision": decision, "code": int(-1 if code is None else code)})
    return rows
