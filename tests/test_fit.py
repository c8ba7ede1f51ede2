# ------------------------------------------------------------------------------
# test_fit.py  model fits on responses with known parameters
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import fit  # noqa: E402

FREQUENCY = np.geomspace(1e5, 2e10, 300)
S = 2j * np.pi * FREQUENCY


def pair(gain, f0, q, s=S):
    omega = 2 * math.pi * f0
    return gain / (1 + s / (q * omega) + (s / omega) ** 2)


# ---------------------------------------------------------------- low-pass fits

@pytest.mark.parametrize("gain, f0, q", [(1.0, 2.1e9, 0.71), (-3.2, 1.7e9, 0.45), (10.0, 3.0e9, 0.88)])
def test_pole_pair_found(gain, f0, q):
    found = fit.pole_pair(FREQUENCY, pair(gain, f0, q), 2 * f0)
    assert found[0] == pytest.approx(gain, rel=1e-3)
    assert found[1] == pytest.approx(f0, rel=1e-3)
    assert found[2] == pytest.approx(q, rel=1e-3)


def test_pole_pair_keeps_sign():
    assert fit.pole_pair(FREQUENCY, pair(-1.0, 2e9, 0.7), 4e9)[0] < 0
    assert fit.pole_pair(FREQUENCY, pair(1.0, 2e9, 0.7), 4e9)[0] > 0


def test_single_pole_found():
    response = 0.85 / (1 + S / (2 * math.pi * 9e9))
    gain, pole = fit.single_pole(FREQUENCY, response, 2e10)
    assert gain == pytest.approx(0.85, rel=1e-3)
    assert pole == pytest.approx(9e9, rel=1e-3)


def test_rising_response_fails():
    with pytest.raises(fit.FitError):
        fit.pole_pair(FREQUENCY, 1 + S / (2 * math.pi * 1e9), 4e9)


def test_window_too_narrow_fails():
    with pytest.raises(fit.FitError):
        fit.pole_pair(FREQUENCY, pair(1.0, 2e9, 0.7), 1e5)


@pytest.mark.parametrize("spoil", ["nan", "shape", "order"])
def test_garbled_response_fails(spoil):
    frequency, response = FREQUENCY.copy(), pair(1.0, 2e9, 0.7)
    if spoil == "nan":
        response[10] = np.nan
    elif spoil == "shape":
        response = response[:-1]
    else:
        frequency[[10, 11]] = frequency[[11, 10]]
    with pytest.raises(fit.FitError):
        fit.pole_pair(frequency, response, 4e9)


# ---------------------------------------------------------------- load

def test_inductor_load_found():
    load = (234.0, 1.9e-9, 37e-12, 330e-15)
    found = fit.inductor_load(FREQUENCY, fit.load_impedance(FREQUENCY, *load), 2e10)
    for value, expected in zip(found, load):
        assert value == pytest.approx(expected, rel=1e-3)


def test_load_without_inductance_fails():
    with pytest.raises(fit.FitError):
        fit.inductor_load(FREQUENCY, 234.0 / (1 + S * 234.0 * 400e-15), 2e10)


def test_load_scaled_by_two_is_seen():
    load = (234.0, 1.9e-9, 37e-12, 330e-15)
    found = fit.inductor_load(FREQUENCY, 2 * fit.load_impedance(FREQUENCY, *load), 2e10)
    assert found[0] == pytest.approx(468.0, rel=1e-3)


# ---------------------------------------------------------------- static curves

@pytest.mark.parametrize("k2, k3", [(563.0, 7.5e5), (-563.0, 7.5e5), (200.0, -3e5)])
def test_polynomial_curve_found(k2, k3):
    x = np.linspace(-300e-6, 300e-6, 61)
    slope, found2, found3 = fit.polynomial_curve(x, 234.0 * (x + k2 * x ** 2 + k3 * x ** 3))
    assert slope == pytest.approx(234.0, rel=1e-6)
    assert found2 == pytest.approx(k2, rel=1e-6)
    assert found3 == pytest.approx(k3, rel=1e-6)


def test_limit_curve_found():
    x = np.linspace(-0.4, 0.4, 81)
    slope, limit = fit.limit_curve(x, 0.74 * np.tanh(10 * x / 0.74))
    assert slope == pytest.approx(10, rel=0.01)
    assert limit == pytest.approx(0.74, rel=0.01)


def test_one_sided_curve_fails():
    x = np.linspace(0, 300e-6, 31)
    with pytest.raises(fit.FitError):
        fit.polynomial_curve(x, x)
    with pytest.raises(fit.FitError):
        fit.limit_curve(x, x)


# ---------------------------------------------------------------- noise

def test_white_and_rising_found():
    frequency = np.geomspace(1e6, 1e9, 61)
    density = np.sqrt(25e-12 ** 2 + (12e-12 * frequency / 1e9) ** 2)
    white, rising = fit.white_and_rising(frequency, density, 100e6)
    assert white == pytest.approx(25e-12, rel=1e-3)
    assert rising == pytest.approx(12e-12, rel=1e-3)


def test_flicker_below_window_is_left_out():
    frequency = np.geomspace(1e6, 1e9, 61)
    density = np.sqrt(25e-12 ** 2 * (1 + np.where(frequency < 100e6, 3e6 / frequency, 0)) + (12e-12 * frequency / 1e9) ** 2)
    white, rising = fit.white_and_rising(frequency, density, 100e6)
    assert white == pytest.approx(25e-12, rel=1e-3)
    assert rising == pytest.approx(12e-12, rel=1e-3)


def test_falling_density_has_no_rising_part():
    frequency = np.geomspace(1e8, 1e9, 21)
    density = 25e-12 * np.sqrt(1 + 1e8 / frequency)
    white, rising = fit.white_and_rising(frequency, density, 100e6)
    assert rising == 0
    assert 25e-12 < white < 25e-12 * math.sqrt(2)


def test_negative_density_fails():
    frequency = np.geomspace(1e6, 1e9, 61)
    density = np.full_like(frequency, 25e-12)
    density[50] = -1e-12
    with pytest.raises(fit.FitError):
        fit.white_and_rising(frequency, density, 100e6)


def test_window_above_data_fails():
    frequency = np.geomspace(1e6, 1e9, 61)
    with pytest.raises(fit.FitError):
        fit.white_and_rising(frequency, np.full_like(frequency, 25e-12), 2e9)


# ---------------------------------------------------------------- bandwidth

def test_bandwidth_of_one_pole():
    assert fit.bandwidth(FREQUENCY, 1 / (1 + S / (2 * math.pi * 1e9))) == pytest.approx(1e9, rel=0.01)


def test_bandwidth_takes_first_fall():
    # a notch at 500 MHz dips below -3 dB before the 2 GHz pole
    notch = (1 + (S / (2 * math.pi * 5e8)) ** 2 + S / (2 * math.pi * 5e8) / 0.1) / (1 + S / (2 * math.pi * 5e8) / 0.05 + (S / (2 * math.pi * 5e8)) ** 2)
    response = notch / (1 + S / (2 * math.pi * 2e9))
    assert fit.bandwidth(FREQUENCY, response) < 6e8


def test_flat_response_has_no_bandwidth():
    with pytest.raises(fit.FitError):
        fit.bandwidth(FREQUENCY, np.ones_like(S))
