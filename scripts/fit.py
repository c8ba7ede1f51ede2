# ------------------------------------------------------------------------------
# fit.py  model parameters from measured responses
# ------------------------------------------------------------------------------
import math

import numpy as np


class FitError(Exception):
    pass


def _checked(frequency, response, least=8):
    frequency = np.asarray(frequency, float)
    response = np.asarray(response)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise FitError("frequency and response differ in shape")
    if len(frequency) < least:
        raise FitError(f"{len(frequency)} points, fewer than {least}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("the data hold nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("the frequency does not rise from above zero")
    return frequency, response


def _solve(columns, target, weight):
    """Weighted complex least squares, each column scaled to unit norm first.

    Columns such as s^2 H are 1e20 times the constant one, and an unscaled
    solver would drop the small ones as noise.
    """
    matrix = np.array(columns, dtype=complex).T * weight[:, None]
    target = np.asarray(target, dtype=complex) * weight
    norms = np.sqrt(np.sum(abs(matrix) ** 2, axis=0))
    if np.any(norms == 0):
        raise FitError("a column of the fit is zero")
    stacked = np.vstack([(matrix / norms).real, (matrix / norms).imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    return solution / norms


def _band(frequency, response, f_max, least=8):
    frequency, response = _checked(frequency, response, least)
    keep = frequency <= f_max
    if keep.sum() < least:
        raise FitError(f"{keep.sum()} points up to {f_max:.3g} Hz, fewer than {least}")
    return frequency[keep], response[keep]


# ---------------------------------------------------------------- low-pass responses

def lowpass(frequency, response, order, f_max, rounds=12):
    """(gain, c1, c2) of gain/(1 + c1 s + c2 s^2) fitted to a response.

    The response times the denominator equals the gain, which is linear in the
    unknowns (Levy's method). Each round divides by the last round's
    denominator (Sanathanan and Koerner), so the fit converges on the relative
    error of the response itself. order 1 fixes c2 = 0.
    """
    if order not in (1, 2):
        raise FitError(f"order {order}, not 1 or 2")
    frequency, response = _band(frequency, response, f_max)
    s = 2j * np.pi * frequency
    columns = [np.ones_like(s), -response * s] + ([-response * s * s] if order == 2 else [])
    denominator = np.ones_like(s)
    for _ in range(rounds):
        weight = 1 / np.maximum(abs(response * denominator), 1e-30)
        solution = _solve(columns, response, weight)
        denominator = 1 + solution[1] * s + (solution[2] * s * s if order == 2 else 0)
    gain, c1 = solution[0], solution[1]
    c2 = solution[2] if order == 2 else 0.0
    if c1 <= 0 or c2 < 0:
        raise FitError(f"no stable low-pass fits the response (c1 {c1:.3g}, c2 {c2:.3g})")
    return gain, c1, c2


def pole_pair(frequency, response, f_max):
    """(gain, f0 in Hz, q) of a second-order low-pass."""
    gain, c1, c2 = lowpass(frequency, response, 2, f_max)
    if c2 <= 0:
        raise FitError("the response has no second pole below the fit's top frequency")
    omega = 1 / math.sqrt(c2)
    return gain, omega / (2 * math.pi), 1 / (omega * c1)


def single_pole(frequency, response, f_max):
    """(gain, pole in Hz) of a first-order low-pass."""
    gain, c1, _ = lowpass(frequency, response, 1, f_max)
    return gain, 1 / (2 * math.pi * c1)


# ---------------------------------------------------------------- active-inductor load

def inductor_load(frequency, impedance, f_max, rounds=12):
    """(R, L, tau_p, C) of (R + sL)/(1 + s tau_p) in parallel with C.

    The active inductor alone is (1 + s Cgs R5)/(gm4 + s Cgs): R is 1/gm4, L
    is Cgs R5/gm4 and tau_p is Cgs/gm4. With C across it the impedance is
    (R + sL)/(1 + s (tau_p + R C) + s^2 L C), whose four coefficients come from
    the same iterated linear fit as in lowpass.
    """
    frequency, impedance = _band(frequency, impedance, f_max)
    s = 2j * np.pi * frequency
    denominator = np.ones_like(s)
    for _ in range(rounds):
        weight = 1 / np.maximum(abs(impedance * denominator), 1e-30)
        resistance, inductance, a1, a2 = _solve([np.ones_like(s), s, -impedance * s, -impedance * s * s], impedance, weight)
        denominator = 1 + a1 * s + a2 * s * s
    # an inductance whose reactance stays under 1% of R in the band is not measured
    if resistance <= 0 or a2 <= 0 or inductance * abs(s[-1]) < 0.01 * resistance:
        raise FitError(f"no inductive load fits the impedance (R {resistance:.3g}, L {inductance:.3g}, LC {a2:.3g})")
    capacitance = a2 / inductance
    pole = a1 - resistance * capacitance
    if pole <= 0:
        raise FitError(f"the fitted load has no pole of its own (tau_p {pole:.3g} s)")
    return resistance, inductance, pole, capacitance


def load_impedance(frequency, resistance, inductance, pole, capacitance):
    """Impedance of the fitted load at the given frequencies."""
    s = 2j * np.pi * np.asarray(frequency, float)
    inductor = (resistance + s * inductance) / (1 + s * pole)
    return inductor / (1 + s * capacitance * inductor)


# ---------------------------------------------------------------- static curves

def _curve(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or len(x) < 5:
        raise FitError("a static curve needs five or more points of equal shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the curve holds nan or inf")
    if not (x.min() < 0 < x.max()):
        raise FitError("the curve must span both signs of its input")
    return x, y


def polynomial_curve(x, y):
    """(slope, k2, k3) of y = slope (x + k2 x^2 + k3 x^3) through the origin."""
    x, y = _curve(x, y)
    center = np.interp(0.0, x, y)
    c1, c2, c3 = _solve([x, x ** 2, x ** 3], y - center, np.ones_like(x)).real
    if c1 == 0:
        raise FitError("the curve has no slope at the origin")
    return c1, c2 / c1, c3 / c1


def limit_curve(x, y, steps=400):
    """(slope, limit) of y = limit tanh(slope x / limit).

    The slope is taken at the origin; the limit is scanned from half to twice
    the largest output, on a grid of fixed size.
    """
    x, y = _curve(x, y)
    order = np.argsort(abs(x))
    near = order[:3]
    slope = np.polyfit(x[near], y[near], 1)[0]
    if slope == 0:
        raise FitError("the curve has no slope at the origin")
    peak = abs(y).max()
    grid = np.linspace(0.5 * peak, 2 * peak, steps)
    errors = [np.mean((limit * np.tanh(slope * x / limit) - y) ** 2) for limit in grid]
    return slope, grid[int(np.argmin(errors))]


# ---------------------------------------------------------------- noise

def white_and_rising(frequency, density, f_min, f_ref=1e9):
    """(white, rising) densities of S(f) = white^2 + rising^2 (f/f_ref)^2.

    A linear fit of the power density against f^2 above f_min, each point
    weighted by its own size, so the flicker part below f_min is left out.
    A density that does not rise in the window gets a rising part of zero.
    """
    frequency, density = _checked(frequency, density, least=5)
    keep = frequency >= f_min
    if keep.sum() < 5:
        raise FitError(f"{keep.sum()} points above {f_min:.3g} Hz, fewer than 5")
    frequency, power = frequency[keep], np.asarray(density, float)[keep] ** 2
    if np.any(np.asarray(density, float)[keep] <= 0):
        raise FitError("the noise density is not positive")
    white, rising = _solve([np.ones_like(frequency), (frequency / f_ref) ** 2], power, 1 / power).real
    if rising < 0:
        white, rising = float(np.sum(1 / power) / np.sum(1 / power ** 2)), 0.0
    if white <= 0:
        raise FitError(f"the density has no white part (term {white:.3g})")
    return math.sqrt(white), math.sqrt(rising)


# ---------------------------------------------------------------- bandwidth

def bandwidth(frequency, response):
    """First frequency at which |response| falls 3 dB below its first point."""
    frequency, response = _checked(frequency, response, least=3)
    level = 20 * np.log10(abs(response))
    target = level[0] - 3.0
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        raise FitError("the response never falls 3 dB")
    k = below[0]
    share = (level[k - 1] - target) / (level[k - 1] - level[k])
    return 10 ** (math.log10(frequency[k - 1]) + share * math.log10(frequency[k] / frequency[k - 1]))
