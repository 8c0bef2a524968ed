import numpy as np
import pytest

from benches import model_bench as bench
from model import calibration, startup
from model.correction import Correction

PERIOD = bench.TRACK_PERIOD


def pulse_train(up=3.75e-6, dn=3.70e-6, width=1e-9, stop=90e-9, step=5e-12):
    """i(Vc1) of the cp deck: up pulses in even reference cycles flow back negative, dn positive."""
    t = np.arange(0.0, stop, step)
    current = np.zeros_like(t)
    for k in range(12):
        start = bench.TRACK_FIRST + k * PERIOD
        inside = (t >= start) & (t < start + width)
        current[inside] = -up if k % 2 == 0 else dn
    return t, current


# tracking charge

def test_tracking_charges_of_known_pulses():
    up, dn = bench.tracking_charges(*pulse_train())
    assert up == pytest.approx(3.75e-15, rel=2e-3)
    assert dn == pytest.approx(3.70e-15, rel=2e-3)


def test_tracking_charges_in_either_order():
    up, dn = bench.tracking_charges(*pulse_train(up=3.6e-6, dn=3.9e-6))
    assert up == pytest.approx(3.6e-15, rel=2e-3)
    assert dn == pytest.approx(3.9e-15, rel=2e-3)


def test_tracking_charge_doubles_with_the_pulse_width():
    one = bench.tracking_charges(*pulse_train())
    two = bench.tracking_charges(*pulse_train(width=2e-9))
    assert two[0] == pytest.approx(2 * one[0], rel=5e-3)
    assert two[1] == pytest.approx(2 * one[1], rel=5e-3)


def test_tracking_charges_refuse_a_reversed_pump():
    t, current = pulse_train()
    with pytest.raises(ValueError, match="wrong way"):
        bench.tracking_charges(t, -current)


def test_tracking_charges_refuse_a_short_or_garbled_trace():
    t, current = pulse_train(stop=60e-9)
    with pytest.raises(ValueError, match="not inside"):
        bench.tracking_charges(t, current)
    t, current = pulse_train()
    current[9000] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        bench.tracking_charges(t, current)
    with pytest.raises(ValueError):
        bench.tracking_charges(t[:-5], current)


def test_window_charge_interpolates_its_ends():
    t = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 2e-6, 2e-6])
    assert bench.window_charge(t, current, 0.5e-9, 1.5e-9) == pytest.approx(0.75e-6 * 0.5e-9 + 1e-15)


# acquisition current

def test_pump_currents_from_printed_figures():
    assert bench.pump_currents({"acq_up_a": 3.03e-5, "acq_dn_a": 3.06e-5}) == (3.03e-5, 3.06e-5)


def test_pump_currents_refuse_missing_or_reversed_figures():
    with pytest.raises(ValueError, match="acq_dn_a"):
        bench.pump_currents({"acq_up_a": 3.03e-5})
    with pytest.raises(ValueError, match="reversed"):
        bench.pump_currents({"acq_up_a": -3.03e-5, "acq_dn_a": 3.06e-5})
    with pytest.raises(ValueError):
        bench.pump_currents({"acq_up_a": "3.0e-5x", "acq_dn_a": 3.06e-5})


# loop filter

def admittances(r1=7.6e3, c1=82e-12, c2=5.5e-12, frequency=bench.PROBE_HZ):
    omega = 2 * np.pi * frequency
    return complex(1 / r1, omega * c2), complex(1 / r1, omega * c1)


def test_filter_from_admittance_gives_r1_c1_c2():
    r1, c1, c2 = bench.filter_from_admittance(bench.PROBE_HZ, *admittances())
    assert r1 == pytest.approx(7.6e3, rel=1e-9)
    assert c1 == pytest.approx(82e-12, rel=1e-9)
    assert c2 == pytest.approx(5.5e-12, rel=1e-9)


def test_filter_keeps_c1_and_c2_apart():
    ctl, c1 = admittances()
    swapped = bench.filter_from_admittance(bench.PROBE_HZ, c1, ctl)
    assert swapped[1] == pytest.approx(5.5e-12) and swapped[2] == pytest.approx(82e-12)
    doubled = bench.filter_from_admittance(2 * bench.PROBE_HZ, *admittances())
    assert doubled[1] == pytest.approx(41e-12)


def test_filter_refuses_unequal_series_paths_and_garbled_figures():
    ctl, c1 = admittances()
    with pytest.raises(ValueError, match="differ"):
        bench.filter_from_admittance(bench.PROBE_HZ, ctl, complex(2 * c1.real, c1.imag))
    with pytest.raises(ValueError, match="capacitive"):
        bench.filter_from_admittance(bench.PROBE_HZ, ctl.conjugate(), c1)
    with pytest.raises(ValueError):
        bench.filter_from_admittance(bench.PROBE_HZ, complex(np.nan, 1), c1)
    with pytest.raises(ValueError, match="c1_im"):
        bench.filter_admittances({"ctl_re": 1.3e-4, "ctl_im": 3.5e-6, "c1_re": 1.3e-4})


# tracking step

def test_tracking_step_of_a_known_pump_and_ring():
    # 3.75 fC over 87.5 pF is 42.86 uV; at 781 MHz/V that is 33.47 kHz, 13.95 ppm of 2.4 GHz
    step = bench.tracking_step_ppm(3.75e-15, 82e-12, 5.5e-12, 781e6, 2.4e9)
    assert step == pytest.approx(13.946, rel=1e-3)
    assert bench.tracking_step_ppm(3.75e-15, 82e-12, 5.5e-12, 2 * 781e6, 2.4e9) == pytest.approx(2 * step)
    assert bench.tracking_step_ppm(3.75e-15, 41e-12, 2.75e-12, 781e6, 2.4e9) == pytest.approx(2 * step)


def test_tracking_step_refuses_a_falling_ring_or_no_charge():
    with pytest.raises(ValueError, match="k_ring"):
        bench.tracking_step_ppm(3.75e-15, 82e-12, 5.5e-12, -781e6, 2.4e9)
    with pytest.raises(ValueError, match="charge"):
        bench.tracking_step_ppm(None, 82e-12, 5.5e-12, 781e6, 2.4e9)


# sequence

def test_state_times_of_a_sequence():
    events = [(0, "BIAS"), (150, "BAND"), (1414, "ACQ"), (1670, "TRACK"), (1926, "LOCK")]
    times = bench.state_times_us(events)
    assert times["BIAS"] == pytest.approx(1.0)
    assert times["BAND"] == pytest.approx(1264 / 150)
    assert times["ACQ"] == pytest.approx(256 / 150)
    assert times["TRACK"] == pytest.approx(256 / 150)


def test_state_times_add_up_a_retry():
    events = [(0, "BIAS"), (150, "BAND"), (1414, "ACQ"), (1670, "TRACK"), (2182, "LOL"), (2182, "BAND"),
              (3446, "ACQ"), (3702, "TRACK"), (3958, "LOCK")]
    times = bench.state_times_us(events)
    assert times["BAND"] == pytest.approx(2 * 1264 / 150)
    assert times["TRACK"] == pytest.approx((512 + 256) / 150)
    assert sum(times.values()) == pytest.approx(3958 / 150)


def test_state_times_refuse_garbled_events():
    with pytest.raises(ValueError, match="BIAS"):
        bench.state_times_us([(150, "BAND"), (1414, "ACQ")])
    with pytest.raises(ValueError, match="backwards"):
        bench.state_times_us([(0, "BIAS"), (150, "BAND"), (100, "ACQ")])
    with pytest.raises(ValueError):
        bench.state_times_us([])


def test_state_times_of_a_sequence_with_cal():
    events = [(0, "BIAS"), (150, "BAND"), (1298, "ACQ"), (1860, "CAL"), (2168, "TRACK"), (2424, "LOCK")]
    times = bench.state_times_us(events)
    assert times["CAL"] == pytest.approx(308 / 150)
    assert times["ACQ"] == pytest.approx(562 / 150)
    assert sum(times.values()) == pytest.approx(2424 / 150)


def test_one_restart_adds_a_whole_search():
    search = calibration.run(calibration.turn_map(127))
    assert bench.one_restart_us(16.0, search) == pytest.approx(16.0 + 308 / 150)
    assert bench.one_restart_us(16.0, calibration.run(calibration.turn_map(30))) == pytest.approx(16.0 + 224 / 150)
    with pytest.raises(ValueError):
        bench.one_restart_us(16.0, calibration.run(calibration.turn_map(0)))


def result(outcome, lock_time_us):
    return startup.StartupResult(outcome=outcome, cycles=0, lock_time_us=lock_time_us)


def test_worst_lock_in_either_order():
    assert bench.worst_lock({0.0: result("LOCK", 12.0), 0.5: result("LOCK", 14.0)})[0] == 0.5
    assert bench.worst_lock({0.0: result("LOCK", 14.0), 0.5: result("LOCK", 12.0)})[0] == 0.0


def test_worst_lock_refuses_a_failed_run():
    with pytest.raises(ValueError, match="0.5"):
        bench.worst_lock({0.0: result("LOCK", 12.0), 0.5: result("FAIL", None)})
    with pytest.raises(ValueError):
        bench.worst_lock({})


# band table

def ladder(code, vctl, top=3.3e9, ratio=1.031, gain=0.3):
    return top / ratio**code * (1 + gain * (vctl - 0.6))


def searched_table(vmid=0.6):
    table = bench.BandTable((0.3, 0.6, 0.9, vmid))
    calls = []

    def simulate(code, points):
        calls.append((code, tuple(table.missing(code, points))))
        for vctl in table.missing(code, points):
            table.add(code, vctl, ladder(code, vctl))
    return table, simulate, calls


def test_table_keeps_simulated_points_and_fills_the_rest():
    table, simulate, _ = searched_table()
    simulate(7, table.grid)
    simulate(16, [0.6])
    rows = table.rows()
    assert rows.shape == (32, 3)
    assert rows[7] == pytest.approx([ladder(7, v) for v in (0.3, 0.6, 0.9)])
    assert rows[16][1] == ladder(16, 0.6)
    tuning = table.tuning()
    assert tuning.frequency_at(16, 0.6) == pytest.approx(ladder(16, 0.6))


def test_table_names_every_read_away_from_a_simulated_point():
    table, simulate, _ = searched_table()
    simulate(7, table.grid)
    simulate(16, [0.6])
    trace = {"state": ["BIAS", "BAND", "BAND", "ACQ", "ACQ"], "band": [np.nan, 16, 3, 7, 16],
             "vctl": [np.nan, 0.6, 0.6, 0.45, 0.61]}
    assert table.unread(trace) == {3: {0.6}, 16: {0.61}}
    with pytest.raises(ValueError):
        table.unread({"state": ["BAND"], "band": [np.nan], "vctl": [0.6]})


def test_table_refuses_points_off_its_grid_and_empty_tables():
    table, _, _ = searched_table()
    with pytest.raises(ValueError, match="grid"):
        table.add(3, 0.45, 2.4e9)
    with pytest.raises(ValueError, match="whole tuning curve"):
        table.rows()
    with pytest.raises(ValueError):
        table.add(32, 0.6, 2.4e9)


def band_calls(monkeypatch, frequency=ladder):
    calls = []

    def run_band(code, points, corner, folder):
        calls.append((code, tuple(points)))
        return {"f": [frequency(code, v) for v in points]}
    monkeypatch.setattr(bench.bands, "run_band", run_band)
    return calls


def test_search_reads_vmid_alone_but_for_the_chosen_curve(monkeypatch):
    table, _, _ = searched_table(vmid=0.57)
    calls = band_calls(monkeypatch)
    band, visited = bench.search_bands("tt", "unused", table, 0.57)
    assert band == 10
    assert visited == [16, 8, 12, 10, 11, 9, 10, 11]
    assert calls[:-1] == [(code, (0.57,)) for code in (16, 8, 12, 10, 11, 9)]
    assert calls[-1] == (10, (0.3, 0.6, 0.9))
    assert [code for code in range(32) if table.full(code)] == [10]


def test_search_picks_the_nearer_neighbour_in_either_order(monkeypatch):
    # at vmid band 10 runs at 2.4318 GHz and band 11 at 2.3587 GHz: the search ends on 10 for
    # both targets, which lie on either side of the two bands' midpoint
    for target, chosen in ((2.400e9, 10), (2.395e9, 11)):
        table, _, _ = searched_table()
        band_calls(monkeypatch)
        assert bench.search_bands("tt", "unused", table, 0.6, target)[0] == chosen


def test_search_takes_the_lower_of_equal_distances(monkeypatch):
    def even(code, vctl):
        return {10: 2.41e9, 11: 2.39e9}.get(code, ladder(code, 0.6)) * (1 + 0.3 * (vctl - 0.6))
    table, _, _ = searched_table()
    band_calls(monkeypatch, even)
    assert bench.search_bands("tt", "unused", table, 0.6, 2.40e9)[0] == 10


def test_search_and_sequence_read_only_simulated_points(monkeypatch):
    table, simulate, _ = searched_table(vmid=0.57)
    band_calls(monkeypatch)
    band, visited = bench.search_bands("tt", "unused", table, 0.57)
    assert table.full(band)
    pump = {"i_cp": 30e-6, "r1": 7.6e3, "c1": 82e-12, "c2": 5.5e-12, "track_charge": 3.75e-15}
    results, _ = bench.sequence_runs(table, Correction.sine(0.15, 0.2), pump, 0.57, simulate, phases=2)
    for outcome in results.values():
        assert outcome.outcome == "LOCK"
        assert table.unread(outcome.trace) == {}


def test_sequence_simulates_the_bands_it_reads_and_runs_again():
    table, simulate, calls = searched_table()
    for code in (10, 11, 12):
        simulate(code, table.grid)
    calls.clear()
    pump = {"i_cp": 30e-6, "r1": 7.6e3, "c1": 82e-12, "c2": 5.5e-12, "track_charge": 3.75e-15}
    results, _ = bench.sequence_runs(table, Correction.sine(0.15, 0.2), pump, 0.6, simulate, phases=2)
    assert (16, (0.6,)) in calls and (8, (0.6,)) in calls
    assert all(len(points) in (1, 3) for _, points in calls)
    assert all(table.unread(outcome.trace) == {} for outcome in results.values())


def test_sequence_gives_up_when_the_reads_never_settle():
    table, simulate, _ = searched_table()
    simulate(11, table.grid)
    pump = {"i_cp": 30e-6, "r1": 7.6e3, "c1": 82e-12, "c2": 5.5e-12, "track_charge": 3.75e-15}
    with pytest.raises(bench.NoAnswer, match="rounds"):
        bench.sequence_runs(table, Correction.sine(0.15, 0.2), pump, 0.6, lambda code, points: None, phases=1)


# ISF kicks and stage noise

def test_kick_source_puts_half_the_charge_on_each_side():
    text = bench.kick_source([5e-9, 8e-9], charge=5e-15, width=20e-12)
    lines = text.strip().splitlines()
    assert lines[0].startswith("ikick_p 0 s1p pwl(") and lines[1].startswith("ikick_n s1n 0 pwl(")
    values = np.array(lines[0].split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(2 * 2.5e-15)
    doubled = bench.kick_source([5e-9], charge=10e-15, width=20e-12).splitlines()[0]
    values = np.array(doubled.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(5e-15)
    with pytest.raises(ValueError):
        bench.kick_source([5e-9], charge=-5e-15)


def test_kick_centres_spread_over_the_cycle():
    centres = bench.kick_centres(count=24, spacing=7, period=1 / 2.4e9, first=5e-9)
    phases = np.sort((centres - centres[0]) * 2.4e9 % 1.0)
    assert centres.size == 24 and np.all(np.diff(centres) > 6 / 2.4e9)
    assert np.max(np.diff(np.append(phases, phases[0] + 1))) < 0.07


def kicked_ring(shifts, centres, f=2.4e9, stop=None, step=1e-12):
    """A sine ring whose phase jumps by shifts[k] cycles (> 0 advances) at centres[k]."""
    stop = stop or centres[-1] + 12 / f
    t = np.arange(0.0, stop, step)
    phase = f * t
    for shift, centre in zip(shifts, centres):
        phase = phase + shift * (t >= centre)
    return t, np.sin(2 * np.pi * phase)


def test_isf_of_known_kicks():
    centres = bench.kick_centres(count=6, spacing=7, period=1 / 2.4e9, first=5.1e-9)
    shifts = np.array([0.01, -0.02, 0.005, 0.015, -0.01, 0.0])
    t, v = kicked_ring(shifts, centres)
    phase, isf = bench.isf_from_kicks(t, v, centres, charge=5e-15)
    expected_phase = (centres * 2.4e9 + np.concatenate(([0.0], np.cumsum(shifts[:-1])))) % 1.0
    order = np.argsort(expected_phase)
    assert phase == pytest.approx(expected_phase[order], abs=1e-3)
    assert isf == pytest.approx(shifts[order] / 5e-15, abs=2e-4 / 5e-15)
    half = bench.isf_from_kicks(t, v, centres, charge=10e-15)[1]
    assert half == pytest.approx(isf / 2)


def test_isf_refuses_kicks_without_room_around_them():
    centres = bench.kick_centres(count=3, spacing=3, period=1 / 2.4e9, first=5.1e-9)
    t, v = kicked_ring([0.01, 0.01, 0.01], centres)
    with pytest.raises(ValueError):
        bench.isf_from_kicks(t, v, centres)


def test_bias_points_follow_the_counted_stage():
    f = 2.4e9
    t = np.arange(0.0, 3e-9, 0.5e-12)
    v = np.sin(2 * np.pi * f * t)
    phases, values = bench.bias_points(t, v, {"late": np.cos(2 * np.pi * f * t)}, 2.9e-9, points=16)
    assert phases == pytest.approx(np.arange(16) / 16)
    assert values["late"] == pytest.approx(np.cos(2 * np.pi * phases), abs=1e-3)
    with pytest.raises(ValueError):
        bench.bias_points(t, v, {"late": v}, 0.3e-9)


def test_noise_split_reads_white_at_the_carrier():
    f = np.logspace(3, 10, 36)
    spectrum = 2e-22 + 4e-17 / f
    white, slow = bench.noise_split(f, spectrum, carrier=2.4e9)
    nearest = f[np.argmin(np.abs(np.log(f / 2.4e9)))]
    assert white == pytest.approx(2e-22 + 4e-17 / nearest)
    assert slow == pytest.approx(np.clip(spectrum - white, 0, None))
    assert slow[0] == pytest.approx(4e-17 / 1e3, rel=1e-3)
    assert np.all(slow >= 0) and slow[-1] == 0


def test_noise_split_refuses_a_short_sweep_or_garbled_density():
    f = np.logspace(3, 9, 31)
    with pytest.raises(ValueError, match="carrier"):
        bench.noise_split(f, np.full_like(f, 2e-22))
    f = np.logspace(3, 10, 36)
    spectrum = np.full_like(f, 2e-22)
    spectrum[4] = np.nan
    with pytest.raises(ValueError):
        bench.noise_split(f, spectrum)
    with pytest.raises(ValueError):
        bench.noise_split(f, -spectrum)


PHASES16 = np.linspace(0, 1, 16, endpoint=False)
SLOW_F = np.logspace(3, 10, 36)


def test_ring_jitter_of_a_flat_isf_and_white_source():
    # S_phi = 4 h^2 W / f^2, integrated from 10 kHz to 75 MHz, over 2 pi 2.4 GHz
    h, white = 1e12, 1e-22
    slow = np.zeros((16, SLOW_F.size))
    injected, free = bench.ring_jitter(PHASES16, np.full(16, h), PHASES16, np.full(16, white), SLOW_F, slow, 1.0)
    expected = np.sqrt(4 * h**2 * white * (1 / 10e3 - 1 / 75e6)) / (2 * np.pi * 2.4e9)
    assert free == pytest.approx(expected, rel=1e-3)
    assert injected < free / 10
    one = bench.ring_jitter(PHASES16, np.full(16, h), PHASES16, np.full(16, white), SLOW_F, slow, 1.0, stages=1)[1]
    assert free == pytest.approx(2 * one, rel=1e-9)
    with pytest.raises(ValueError):
        bench.ring_jitter(PHASES16, np.full(16, h), PHASES16, np.full(16, white), SLOW_F, slow, 2.5)


def test_slow_noise_adds_in_amplitude_over_the_stages():
    # a flat ISF and a slow source flat in f: S_phi = stages^2 h^2 S / f^2
    h, level = 1e12, 1e-20
    slow = np.full((16, SLOW_F.size), level)
    f = np.array([1e5, 1e6])
    spectrum = bench.ring_spectrum(f, PHASES16, np.full(16, h), PHASES16, np.zeros(16), SLOW_F, slow)
    assert spectrum == pytest.approx(16 * h**2 * level / f**2, rel=1e-9)
    one = bench.ring_spectrum(f, PHASES16, np.full(16, h), PHASES16, np.zeros(16), SLOW_F, slow, stages=1)
    assert spectrum == pytest.approx(16 * one, rel=1e-9)
    with pytest.raises(ValueError, match="shape"):
        bench.ring_spectrum(f, PHASES16, np.full(16, h), PHASES16, np.zeros(16), SLOW_F, slow[:, :5])


def test_signed_slow_noise_upconverts_where_an_unsigned_density_cancels():
    # an antisymmetric ISF and a tail whose current changes side every half cycle
    h = 1e12 * np.sin(2 * np.pi * PHASES16)
    steer = np.where(PHASES16 < 0.5, 1.0, -1.0)
    slow = np.full((16, SLOW_F.size), 1e-20)
    f = np.array([1e6])
    unsigned = bench.ring_spectrum(f, PHASES16, h, PHASES16, np.zeros(16), SLOW_F, slow)
    signed = bench.ring_spectrum(f, PHASES16, h, PHASES16, np.zeros(16), SLOW_F, slow, steer)
    assert unsigned[0] == pytest.approx(0.0, abs=1e-12 * signed[0])
    mean = 1e12 * np.mean(np.abs(np.sin(2 * np.pi * PHASES16)))
    assert signed[0] == pytest.approx(16 * mean**2 * 1e-20 / 1e12, rel=1e-9)


def test_steering_follows_the_higher_input_in_either_order():
    assert list(bench.steering([2.4, 2.1, 2.2], [2.1, 2.4, 2.2])) == [-1.0, 1.0, 1.0]
    with pytest.raises(ValueError):
        bench.steering([np.nan], [2.2])


def test_noise_lines_name_each_spectrum_plot():
    bias = {name: np.full(3, 2.2) for name in ("s0p", "s0n", "s1p", "s1n")}
    lines = bench.noise_lines(bias).splitlines()
    assert [line for line in lines if line.startswith("wrdata")] == [
        "wrdata noise_0.dat noise1.onoise_spectrum", "wrdata noise_1.dat noise3.onoise_spectrum",
        "wrdata noise_2.dat noise5.onoise_spectrum"]
    assert sum(line.startswith("alter") for line in lines) == 12



# supply ripple

def test_ring_frequency_of_a_sine():
    t = np.arange(0.0, 12e-9, 1e-12)
    assert bench.ring_frequency(t, np.sin(2 * np.pi * 2.4e9 * t + 0.4), 2e-9) == pytest.approx(2.4e9, rel=1e-6)
    with pytest.raises(ValueError):
        bench.ring_frequency(t, np.full_like(t, 0.3), 2e-9)


def test_supply_jitter_of_a_known_shift_picks_the_worse_supply_in_either_order():
    from model import noise

    shifted = {"nominal": 2.4e9, "vcc": 2.4e9 * (1 + 1e-3), "vdd": 2.4e9 * (1 - 2e-4)}
    worst, jitter = bench.supply_jitter(shifted, 0.9)
    assert worst == "vcc"
    assert jitter["vcc"] == pytest.approx(noise.tone_jitter(1e6, 2.4e6, 0.9, 150e6))
    assert jitter["vdd"] == pytest.approx(jitter["vcc"] / 5)
    swapped = {"nominal": 2.4e9, "vcc": shifted["vdd"], "vdd": shifted["vcc"]}
    assert bench.supply_jitter(swapped, 0.9)[0] == "vdd"


def test_supply_jitter_scales_with_the_ripple():
    shifted = {"nominal": 2.4e9, "vcc": 2.4e9 * (1 + 1e-3), "vdd": 2.4e9}
    one = bench.supply_jitter(shifted, 0.9)[1]
    two = bench.supply_jitter(shifted, 0.9, ripple=0.04)[1]
    assert two["vcc"] == pytest.approx(2 * one["vcc"])
    assert two["vdd"] == 0.0


def test_supply_jitter_refuses_missing_or_garbled_frequencies():
    with pytest.raises(ValueError, match="vdd"):
        bench.supply_jitter({"nominal": 2.4e9, "vcc": 2.41e9}, 0.9)
    with pytest.raises(ValueError):
        bench.supply_jitter({"nominal": 2.4e9, "vcc": np.nan, "vdd": 2.4e9}, 0.9)
    with pytest.raises(ValueError):
        bench.supply_jitter({"nominal": 2.4e9, "vcc": 2.41e9, "vdd": 2.4e9}, 2.5)


def test_supply_lines_raise_one_supply_at_a_time():
    lines = bench.supply_lines(0.02).splitlines()
    assert lines.count("run") == 3 and lines.count("reset") == 2
    assert lines.index("alterparam dvcc = 0.02") < lines.index("wrdata supply_1.dat v(s2p) v(s2n)")
    assert lines.index("alterparam dvdd = 0.02") > lines.index("wrdata supply_1.dat v(s2p) v(s2n)")


def test_noise_figures_read_each_supply_with_its_sign():
    isf = {"phase": PHASES16, "isf": np.full(16, 1e12), "bias_phase": PHASES16, "frequency": 2.41e9,
           "bias": {"s0p": np.full(16, 2.4), "s0n": np.full(16, 2.1)}}
    stage = (SLOW_F, np.full(16, 1e-22), np.zeros((16, SLOW_F.size)))
    supplies = {"nominal": 2.4e9, "vcc": 2.4e9 * (1 + 2e-4), "vdd": 2.4e9 * (1 - 1e-4)}
    found = bench.noise_figures(isf, stage, supplies, 0.9)
    assert found["vcc_sensitivity_ppm_per_mv"] == pytest.approx(10.0)
    assert found["vdd_sensitivity_ppm_per_mv"] == pytest.approx(-5.0)
    assert found["supply_jitter_ps"] == found["supply_jitter_vcc_ps"] == pytest.approx(2 * found["supply_jitter_vdd_ps"])
    assert found["isf_max_cycles_per_fc"] == pytest.approx(1e-3)
    assert found["isf_ring_ghz"] == pytest.approx(2.41)
    swapped = dict(supplies, vcc=supplies["vdd"], vdd=supplies["vcc"])
    assert bench.noise_figures(isf, stage, swapped, 0.9)["supply_jitter_ps"] == pytest.approx(found["supply_jitter_ps"])
    with pytest.raises(ValueError):
        bench.noise_figures(isf, stage, {"nominal": 2.4e9, "vcc": 2.41e9}, 0.9)


def test_bracket_of_a_zero_inside_and_across_the_wrap():
    phase = np.array([0.05, 0.2, 0.22, 0.6, 0.9])
    assert bench.bracket(phase, 0.21) == pytest.approx(0.02)
    assert bench.bracket(phase, 0.4) == pytest.approx(0.38)
    assert bench.bracket(phase[::-1], 0.4) == pytest.approx(0.38)
    assert bench.bracket(phase, 0.95) == pytest.approx(0.15)
    assert bench.bracket(phase, 0.01) == pytest.approx(0.15)
    assert bench.bracket(phase, 1.21) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        bench.bracket([0.3], 0.2)


def test_check_zero_refuses_a_wide_bracket_in_either_order():
    phase = np.array([0.05, 0.2, 0.21, 0.24, 0.6, 0.9])
    assert bench.check_zero(phase, [0.205, 0.75], [0.8, 0.5], 0.205) == pytest.approx(0.01)
    assert bench.check_zero(phase[::-1], [0.205, 0.75], [0.8, 0.5], 0.205) == pytest.approx(0.01)
    with pytest.raises(bench.NoAnswer, match="129.6 deg apart"):
        bench.check_zero(phase[::-1], [0.3, 0.75], [0.8, 0.5], 0.3)
    assert bench.check_zero(phase, [0.22], [0.8], 0.22, limit=0.05) == pytest.approx(0.03)
    with pytest.raises(bench.NoAnswer, match="more than 5"):
        bench.check_zero(phase, [0.22], [0.8], 0.22)
