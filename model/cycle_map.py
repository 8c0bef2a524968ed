"""Per-reference-cycle phase map of the injected ring, its locking range and its noise transfer.

delta = N f_ref / f_free - 1 is the injection's offset above the ring's free-running
frequency. The ring runs N / (1 + delta) cycles a reference cycle, so the phase at the
pulse obeys, exactly,

    phi[k+1] = phi[k] + c(phi[k]) + N / (1 + delta) - N,

which is phi[k] - N delta + c(phi[k]) to first order in delta. A fixed point needs
c(phi*) = N delta / (1 + delta) and is stable for 0 < beta < 2, beta = -dc/dphi at phi*.
"""

import numpy as np

from model.correction import Correction, wrap

HOLD_CYCLES = 16
MAX_CYCLES = 200000


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number: {value!r}") from exc
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _delta(value):
    value = _number(value, "delta")
    if value <= -1:
        raise ValueError(f"delta must exceed -1, got {value}")
    return value


def _ratio(value):
    value = _number(value, "n")
    if value <= 0:
        raise ValueError(f"n must be positive, got {value}")
    return value


def _count(value, name, minimum=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _curve(correction):
    if not isinstance(correction, Correction):
        raise ValueError(f"correction must be a Correction, got {type(correction).__name__}")
    return correction


def _beta(value):
    value = _number(value, "beta")
    if not 0 < value < 2:
        raise ValueError(f"beta must lie in (0, 2), got {value}")
    return value


def required_correction(delta, n):
    """Correction a pulse must give at a fixed point, N delta / (1 + delta) cycles."""
    delta, n = _delta(delta), _ratio(n)
    return n * delta / (1 + delta)


def offset_for(correction_cycles, n):
    """delta whose fixed point needs the given correction, the inverse of required_correction."""
    correction_cycles, n = _number(correction_cycles, "correction_cycles"), _ratio(n)
    if correction_cycles >= n:
        raise ValueError(f"a correction of {correction_cycles} cycles needs delta beyond every bound")
    return correction_cycles / (n - correction_cycles)


def step(phi, delta, correction, n):
    """Phase at the next pulse, not wrapped, so that a slip shows as a whole cycle."""
    delta, n, correction = _delta(delta), _ratio(n), _curve(correction)
    phi = np.asarray(phi, dtype=float)
    return phi + correction(phi) + (n / (1 + delta) - n)


def run(phi0, delta, correction, n, cycles):
    """Phase at cycles + 1 pulses from phi0, not wrapped."""
    phi0 = _number(phi0, "phi0")
    cycles = _count(cycles, "cycles")
    delta, n, correction = _delta(delta), _ratio(n), _curve(correction)
    drift = n / (1 + delta) - n
    phi = np.empty(cycles + 1)
    phi[0] = phi0
    for k in range(cycles):
        phi[k + 1] = phi[k] + float(correction(phi[k])) + drift
    return phi


def fixed_points(delta, correction, n, zero=None):
    """(phi, beta) of every fixed point where c falls through the required correction, or
    with zero only those on the branch through the stable zero nearest it."""
    level = required_correction(delta, n)
    phi, beta = _curve(correction).solutions(level)
    if zero is None:
        return phi, beta
    found = correction.branch(_number(zero, "zero"))
    on = wrap(phi - found["start"]) <= found["span"]
    return phi[on], beta[on]


def fixed_point(delta, correction, n, zero=None):
    """(phi_star, beta) of the stable fixed point, or None when there is none.

    Of several stable points the one with beta nearest 1 is taken, the fastest to settle;
    with zero, only the branch through the stable zero nearest it is searched."""
    phi, beta = fixed_points(delta, correction, n, zero)
    stable = (beta > 0) & (beta < 2)
    if not stable.any():
        return None
    phi, beta = phi[stable], beta[stable]
    best = np.argmin(np.abs(1 - beta))
    return float(phi[best]), float(beta[best])


def timed_zero(correction):
    """The stable zero (0 < beta < 2) with beta nearest 1, as fixed_point takes it at delta = 0."""
    phi, beta = _curve(correction).zeros()
    stable = (beta > 0) & (beta < 2)
    if not stable.any():
        raise ValueError(f"no stable fixed point at delta = 0 (beta at the zeros: {np.round(beta, 3).tolist()})")
    return float(phi[stable][np.argmin(np.abs(1 - beta[stable]))])


def locking_range(correction, n, zero=None):
    """(delta_minus, delta_plus), both positive fractions, of the range around delta = 0.

    The range is that of the branch through the stable zero nearest `zero` (by default the
    one with beta nearest 1): the monotonic falling stretch of c through it, which ends at
    its own extremes, or earlier where beta reaches 2 (period doubling) or where the folded
    curve wraps. A level that only another branch reaches is another lock state, not a
    wider range."""
    correction, n = _curve(correction), _ratio(n)
    zero = timed_zero(correction) if zero is None else _number(zero, "zero")
    found = correction.branch(zero)
    return -offset_for(found["c_min"], n), offset_for(found["c_max"], n)


def _error(phi, phi_star):
    """Phase error to phi_star folded into [-0.5, 0.5)."""
    return wrap(phi - phi_star + 0.5) - 0.5


def settling_cycles(delta, correction, n, phi0, tolerance_deg, max_cycles=MAX_CYCLES):
    """Reference cycles from phi0 until the phase stays within tolerance_deg of the stable point.

    Stays means HOLD_CYCLES cycles in a row; more than max_cycles is an error."""
    delta, n, correction = _delta(delta), _ratio(n), _curve(correction)
    phi0 = _number(phi0, "phi0")
    tolerance = _number(tolerance_deg, "tolerance_deg") / 360
    if not 0 < tolerance < 0.5:
        raise ValueError(f"tolerance_deg must lie in (0, 180), got {tolerance_deg}")
    max_cycles = _count(max_cycles, "max_cycles")
    found = fixed_point(delta, correction, n)
    if found is None:
        raise ValueError(f"no stable fixed point at delta = {delta:.6g}")
    phi_star = found[0]

    drift = n / (1 + delta) - n
    phi, entered, held = phi0, None, 0
    for k in range(max_cycles + 1):
        if abs(_error(phi, phi_star)) <= tolerance:
            entered = k if held == 0 else entered
            held += 1
            if held >= HOLD_CYCLES:
                return entered
        else:
            held = 0
        phi = phi + float(correction(phi)) + drift
    raise RuntimeError(f"the phase did not settle within {tolerance_deg} degrees in {max_cycles} cycles")


def step_response(correction, n, delta, phase_step_cycles, cycles):
    """Phase error in ring cycles at cycles + 1 pulses after a reference phase step.

    A step of s > 0 delays the reference by s ring cycles. The ring starts on its stable
    point, entry 0 is the first pulse after the step (error s) and entry k follows k
    corrections. A positive error means the ring leads the new reference."""
    correction, n, delta = _curve(correction), _ratio(n), _delta(delta)
    size = _number(phase_step_cycles, "phase_step_cycles")
    if not 0 < abs(size) < 0.5:
        raise ValueError(f"phase_step_cycles must lie inside (-0.5, 0.5) and not be 0, got {size}")
    found = fixed_point(delta, correction, n)
    if found is None:
        raise ValueError(f"no stable fixed point at delta = {delta:.6g}")
    phi_star = found[0]
    phi = run(phi_star + size, delta, correction, n, cycles)
    return phi - phi_star


def noise_transfer(beta, f, f_ref):
    """|1 - z^-1|^2 / |1 - (1 - beta) z^-1|^2 at z = exp(j 2 pi f / f_ref): ring phase noise, injected over free."""
    beta = _beta(beta)
    f_ref = _number(f_ref, "f_ref")
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")
    if f is None:
        raise ValueError("f is missing")
    try:
        f = np.asarray(f, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"f is not numeric: {exc}") from exc
    if f.size == 0 or not np.all(np.isfinite(f)):
        raise ValueError("f must be a non-empty array of finite frequencies")
    inverse = np.exp(-2j * np.pi * f / f_ref)
    return np.abs(1 - inverse) ** 2 / np.abs(1 - (1 - beta) * inverse) ** 2


def corner_frequency(beta, f_ref):
    """-ln(1 - beta) f_ref / (2 pi), the high-pass corner of the injected ring, for 0 < beta < 1 only."""
    beta = _number(beta, "beta")
    if not 0 < beta < 1:
        raise ValueError(f"a first-order corner exists for 0 < beta < 1 only, got {beta}")
    f_ref = _number(f_ref, "f_ref")
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")
    return -np.log(1 - beta) * f_ref / (2 * np.pi)
