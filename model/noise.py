"""Random jitter of the injected ring from its phase-noise sources, 10 kHz to 75 MHz."""

import numpy as np

from model.checks import positive as _positive, series as _array
from model.cycle_map import noise_transfer

F_LOW = 10e3
F_HIGH = 75e6
F_CARRIER = 2.4e9

# Spectra are single-sided S_phi(f) in rad^2/Hz at the output carrier, so L(f) = S_phi / 2.
# Free-running and control-path noise see the injection's high pass, the reference path
# its complement, and the buffers neither.


def _frequencies(f):
    f = _array(f, "f")
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be strictly increasing")
    return f


def _spectrum(f, spectrum, name):
    """A spectrum given as values at f or as a function of f, checked to be finite and not negative."""
    values = spectrum(f) if callable(spectrum) else spectrum
    values = _array(values, name)
    if values.size != f.size:
        raise ValueError(f"{name} has {values.size} values for {f.size} frequencies")
    if np.any(values < 0):
        raise ValueError(f"{name} has negative values")
    return values


def from_dbc(level_dbc_per_hz):
    """S_phi in rad^2/Hz from L in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc_per_hz, dtype=float) / 10)


def to_dbc(spectrum):
    """L in dBc/Hz from S_phi in rad^2/Hz."""
    return 10 * np.log10(np.asarray(spectrum, dtype=float) / 2)


def free_running(f, isf, white_psd, flicker_psd=None):
    """S_phi of the free-running ring from one cyclostationary current source.

    isf is the phase shift per injected charge, in ring cycles per coulomb, at points
    spread evenly over one ring cycle; white_psd (A^2/Hz) and flicker_psd (A^2, the
    flicker spectrum being flicker_psd / f) are the source's single-sided spectra at the
    same points, from .noise at the cycle's bias points. White noise gives
    mean(h^2 S_w) / f^2, flicker mean(h sqrt(S_f))^2 / f^3."""
    f = _frequencies(f)
    isf = _array(isf, "isf")
    white = _array(white_psd, "white_psd")
    if white.size != isf.size:
        raise ValueError(f"white_psd has {white.size} points for {isf.size} isf points")
    if np.any(white < 0):
        raise ValueError("white_psd has negative values")
    spectrum = np.mean(isf**2 * white) / f**2
    if flicker_psd is not None:
        flicker = _array(flicker_psd, "flicker_psd")
        if flicker.size != isf.size:
            raise ValueError(f"flicker_psd has {flicker.size} points for {isf.size} isf points")
        if np.any(flicker < 0):
            raise ValueError("flicker_psd has negative values")
        spectrum = spectrum + np.mean(isf * np.sqrt(flicker)) ** 2 / f**3
    return spectrum


def reference_transfer(beta, f, f_ref):
    """|beta z^-1 / (1 - (1 - beta) z^-1)|^2: the ring follows the reference's phase below the corner."""
    # noise_transfer checks beta, f and f_ref
    noise_transfer(beta, f, f_ref)
    inverse = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / float(f_ref))
    return np.abs(beta * inverse / (1 - (1 - beta) * inverse)) ** 2


def ring_contribution(f, spectrum, beta, f_ref):
    """Free-running phase noise of the ring under injection."""
    f = _frequencies(f)
    return _spectrum(f, spectrum, "free-running spectrum") * noise_transfer(beta, f, f_ref)


def reference_contribution(f, spectrum, beta, f_ref, n):
    """Phase noise of the reference path (refbuf and pulse), given in rad^2/Hz at f_ref, at the output."""
    f = _frequencies(f)
    n = _positive(n, "n")
    return _spectrum(f, spectrum, "reference spectrum") * n**2 * reference_transfer(beta, f, f_ref)


def control_contribution(f, vctl_psd, k_ring, beta, f_ref):
    """Noise on vctl (V^2/Hz, from cp, lpf and bias) through K_ring (Hz/V), shaped as free-running noise."""
    f = _frequencies(f)
    k_ring = _positive(k_ring, "k_ring")
    free = k_ring**2 * _spectrum(f, vctl_psd, "vctl spectrum") / f**2
    return free * noise_transfer(beta, f, f_ref)


def buffer_contribution(f, spectrum):
    """Phase noise the phase buffers add after the ring, unshaped."""
    f = _frequencies(f)
    return _spectrum(f, spectrum, "buffer spectrum")


def integrated_jitter(f, spectrum, f_carrier=F_CARRIER, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter in seconds, sqrt(integral of S_phi from f_low to f_high) / (2 pi f_carrier).

    Between points the spectrum is taken as a power law (straight in log-log), so a
    spectrum sampled a few points a decade integrates exactly; a zero point joins its
    neighbours by a straight line. The points must cover f_low to f_high."""
    f = _frequencies(f)
    values = _spectrum(f, spectrum, "spectrum")
    f_carrier = _positive(f_carrier, "f_carrier")
    f_low, f_high = _positive(f_low, "f_low"), _positive(f_high, "f_high")
    if not f_low < f_high:
        raise ValueError(f"f_low {f_low:g} Hz is not below f_high {f_high:g} Hz")
    if f[0] > f_low * (1 + 1e-12) or f[-1] < f_high * (1 - 1e-12):
        raise ValueError(f"the spectrum covers {f[0]:g} to {f[-1]:g} Hz, not {f_low:g} to {f_high:g} Hz")

    inner = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inner], [f_high]))
    positive = values > 0
    if np.all(positive):
        level = np.exp(np.interp(np.log(grid), np.log(f), np.log(values)))
    else:
        level = np.interp(grid, f, values)
    low, high = grid[:-1], grid[1:]
    start, stop = level[:-1], level[1:]
    total = 0.0
    for a, b, sa, sb in zip(low, high, start, stop):
        if sa > 0 and sb > 0 and sa != sb:
            slope = np.log(sb / sa) / np.log(b / a)
            if abs(slope + 1) < 1e-9:
                total += sa * a * np.log(b / a)
            else:
                total += sa * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
        else:
            total += (sa + sb) / 2 * (b - a)
    return float(np.sqrt(total) / (2 * np.pi * f_carrier))


def budget(f, contributions, f_carrier=F_CARRIER, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter of each named contribution and their sum in quadrature ("total"), in seconds."""
    if not contributions:
        raise ValueError("no contributions")
    jitter = {name: integrated_jitter(f, spectrum, f_carrier, f_low, f_high)
              for name, spectrum in contributions.items()}
    if "total" in jitter:
        raise ValueError("a contribution may not be called total")
    jitter["total"] = float(np.sqrt(sum(value**2 for value in jitter.values())))
    return jitter


def tone_jitter(f_tone, deviation_hz, beta, f_ref, f_carrier=F_CARRIER):
    """rms jitter in seconds from a sinusoidal free-running frequency deviation (a supply ripple).

    The free-running phase swings deviation / f_tone radians at its peak and is shaped by
    the injection as any free-running noise."""
    f_tone = _positive(f_tone, "f_tone")
    deviation = _positive(deviation_hz, "deviation_hz")
    f_carrier = _positive(f_carrier, "f_carrier")
    peak = deviation / f_tone * np.sqrt(noise_transfer(beta, f_tone, f_ref))
    return float(peak / np.sqrt(2) / (2 * np.pi * f_carrier))


def report(jitter, corner):
    """Lines that print a budget, each naming its corner as a model estimate, in ps."""
    if not isinstance(corner, str) or not corner:
        raise ValueError("corner must be named")
    lines = [f"random jitter, {F_LOW / 1e3:g} kHz to {F_HIGH / 1e6:g} MHz: model estimate at the {corner} corner"]
    for name, value in jitter.items():
        lines.append(f"rj_{name}_ps = {value * 1e12:.3f}")
    return lines
