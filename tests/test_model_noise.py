"""Tests of the jitter model on spectra and sources with known answers."""

import numpy as np
import pytest

from model import cycle_map, noise
from model.correction import Correction

F_REF = 150e6
N = 16
F0 = 2.4e9
GRID = np.logspace(3, np.log10(F_REF / 2), 60)


def test_dbc_conversion():
    assert noise.from_dbc(-100.0) == pytest.approx(2e-10)
    assert noise.to_dbc(noise.from_dbc(np.array([-80.0, -123.5]))) == pytest.approx([-80.0, -123.5])


# integration

def test_flat_spectrum():
    level = 1e-12
    expected = np.sqrt(level * (75e6 - 10e3)) / (2 * np.pi * F0)
    assert noise.integrated_jitter(GRID, np.full(GRID.size, level)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("power", [-2, -3, -1, 1])
def test_power_law_is_exact_on_a_coarse_grid(power):
    f = np.logspace(3, 8, 11)
    a = 1e-2
    if power == -1:
        area = a * np.log(75e6 / 10e3)
    else:
        area = a * (75e6 ** (power + 1) - 10e3 ** (power + 1)) / (power + 1)
    found = noise.integrated_jitter(f, a * f**power)
    assert found == pytest.approx(np.sqrt(area) / (2 * np.pi * F0), rel=1e-9)


def test_band_and_carrier_scale_the_answer():
    f = np.logspace(3, 8, 51)
    spectrum = 1e2 / f**2
    assert noise.integrated_jitter(f, spectrum, f_carrier=1.2e9) == pytest.approx(
        2 * noise.integrated_jitter(f, spectrum), rel=1e-12)
    wide = noise.integrated_jitter(f, spectrum, f_low=1e3)
    assert wide > 2 * noise.integrated_jitter(f, spectrum)


def test_spectrum_as_a_function():
    f = np.logspace(3, 8, 31)
    assert noise.integrated_jitter(f, lambda x: 1e2 / x**2) == pytest.approx(
        noise.integrated_jitter(f, 1e2 / f**2))


def test_zeros_in_a_spectrum_are_joined_by_lines():
    f = np.array([1e4, 1e6, 75e6])
    value = noise.integrated_jitter(f, np.array([0.0, 1e-12, 1e-12]))
    area = 0.5e-12 * (1e6 - 1e4) + 1e-12 * (75e6 - 1e6)
    assert value == pytest.approx(np.sqrt(area) / (2 * np.pi * F0))


def garbled_spectra():
    f = np.logspace(3, 8, 11)
    s = 1e2 / f**2
    nan = s.copy()
    nan[3] = np.nan
    return {
        "short band": (f[f < 1e7], s[f < 1e7]),
        "starts late": (f[f > 2e4], s[f > 2e4]),
        "nan": (f, nan),
        "negative": (f, -s),
        "lengths differ": (f, s[:-1]),
        "unsorted": (f[::-1], s[::-1]),
        "missing": (f, None),
        "zero frequency": (np.concatenate(([0.0], f)), np.concatenate(([1.0], s))),
        "text": (f, ["a"] * f.size),
    }


@pytest.mark.parametrize("case", list(garbled_spectra()))
def test_garbled_spectrum_fails(case):
    f, s = garbled_spectra()[case]
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, s)


# free-running noise from the ISF

def test_white_noise_against_a_phase_diffusion_run():
    # dtheta = h(theta) i dt with white i: the phase variance grows as S_phi f^2 / 2 cycles^2 a second
    rng = np.random.default_rng(5)
    h0, psd = 2e12, 1e-22
    f_ring, dt, steps, walks = 1e9, 2.5e-11, 4000, 2000
    theta = rng.random(walks)
    start = theta.copy()
    sigma = np.sqrt(psd / 2 / dt)
    for _ in range(steps):
        h = h0 * (1 + np.cos(2 * np.pi * theta))
        theta = theta + f_ring * dt + h * sigma * rng.standard_normal(walks) * dt
    spread = theta - start - f_ring * dt * steps
    phases = np.arange(64) / 64
    isf = h0 * (1 + np.cos(2 * np.pi * phases))
    spectrum = noise.free_running(np.array([1e6]), isf, np.full(64, psd))
    rate = spectrum[0] * 1e12 / 2
    assert np.var(spread) / (steps * dt) == pytest.approx(rate, rel=0.1)
    # mean(h^2) = 1.5 h0^2 for this ISF
    assert spectrum[0] == pytest.approx(1.5 * h0**2 * psd / 1e12)


def test_flicker_follows_the_mean_of_the_isf():
    phases = np.arange(64) / 64
    f = np.array([1e4, 1e5])
    flicker = np.full(64, 1e-18)
    offset = noise.free_running(f, 1e12 * (1 + np.cos(2 * np.pi * phases)), np.zeros(64), flicker)
    assert offset == pytest.approx(1e24 * 1e-18 / f**3)
    balanced = noise.free_running(f, 1e12 * np.cos(2 * np.pi * phases), np.zeros(64), flicker)
    assert balanced == pytest.approx([0.0, 0.0], abs=1e-30)


@pytest.mark.parametrize("args", [
    (np.ones(8), np.ones(7)),
    (np.ones(8), -np.ones(8)),
    (np.ones(8), np.ones(8), -np.ones(8)),
    (np.ones(8), np.ones(8), np.ones(5)),
    (None, np.ones(8)),
    (np.full(8, np.nan), np.ones(8)),
])
def test_garbled_sources_fail(args):
    with pytest.raises(ValueError):
        noise.free_running(GRID, *args)


# shaping by the injection

def map_ratio(beta, f, drive):
    """Amplitude ratio of ring phase to a small sinusoid entering the map as free-running
    phase ("free") or as reference phase ("reference")."""
    curve = Correction.sine(beta / (2 * np.pi), 0.3)
    phi_star, _ = cycle_map.fixed_point(0.0, curve, N)
    omega = 2 * np.pi * f / F_REF
    cycles = 4000
    wave = 1e-7 * np.sin(omega * np.arange(cycles + 1))
    ring = np.empty(cycles + 1)
    ring[0] = phi_star
    for k in range(cycles):
        if drive == "free":
            ring[k + 1] = cycle_map.step(ring[k], 0.0, curve, N) + wave[k + 1] - wave[k]
        else:
            ring[k + 1] = cycle_map.step(ring[k] - wave[k], 0.0, curve, N) + wave[k]
    k = np.arange(1000, cycles + 1)
    basis = np.column_stack([np.sin(omega * k), np.cos(omega * k), np.ones(k.size)])
    fit = np.linalg.lstsq(basis, ring[k], rcond=None)[0]
    return np.hypot(fit[0], fit[1]) / 1e-7


@pytest.mark.parametrize("beta", [0.5, 1.0, 1.5])
@pytest.mark.parametrize("f", [1e6, 30e6])
def test_reference_transfer_against_the_map(beta, f):
    assert map_ratio(beta, f, "reference") ** 2 == pytest.approx(noise.reference_transfer(beta, f, F_REF), rel=2e-3)


def test_contributions_scale_their_sources():
    f = np.array([1e5, 1e6, 1e7])
    free = 1e2 / f**2
    beta = 0.8
    assert noise.ring_contribution(f, free, beta, F_REF) == pytest.approx(
        free * cycle_map.noise_transfer(beta, f, F_REF))
    assert noise.reference_contribution(f, np.full(3, 1e-15), beta, F_REF, N) == pytest.approx(
        1e-15 * N**2 * noise.reference_transfer(beta, f, F_REF))
    # vctl noise of 1e-16 V^2/Hz through 500 MHz/V is free-running noise of 25 / f^2
    assert noise.control_contribution(f, np.full(3, 1e-16), 5e8, beta, F_REF) == pytest.approx(
        25 / f**2 * cycle_map.noise_transfer(beta, f, F_REF))
    assert noise.buffer_contribution(f, np.full(3, 1e-14)) == pytest.approx([1e-14] * 3)


def test_injection_suppresses_close_in_noise():
    f = np.logspace(3, np.log10(75e6), 200)
    free = 1e3 / f**2
    shaped = noise.ring_contribution(f, free, 0.5, F_REF)
    assert noise.integrated_jitter(f, shaped) < 0.1 * noise.integrated_jitter(f, free)


def test_budget_sums_in_quadrature():
    f = np.logspace(3, 8, 11)
    parts = {"ring": np.full(f.size, 4e-12), "buffers": np.full(f.size, 3e-12)}
    jitter = noise.budget(f, parts)
    assert jitter["total"] == pytest.approx(np.hypot(jitter["ring"], jitter["buffers"]))
    assert jitter["ring"] > jitter["buffers"]
    with pytest.raises(ValueError):
        noise.budget(f, {})


def test_tone_jitter():
    # 20 kHz of deviation at 1 MHz: 0.02 rad peak before the injection's high pass
    beta = 0.5
    expected = 0.02 * np.sqrt(cycle_map.noise_transfer(beta, 1e6, F_REF)) / np.sqrt(2) / (2 * np.pi * F0)
    assert noise.tone_jitter(1e6, 20e3, beta, F_REF) == pytest.approx(expected)
    with pytest.raises(ValueError):
        noise.tone_jitter(1e6, 20e3, 2.0, F_REF)


def test_report_names_the_corner():
    lines = noise.report({"ring": 3.2e-12, "total": 4.1e-12}, "tt")
    assert "model estimate" in lines[0] and "tt" in lines[0]
    assert lines[1:] == ["rj_ring_ps = 3.200", "rj_total_ps = 4.100"]
    with pytest.raises(ValueError):
        noise.report({"ring": 1e-12}, "")
