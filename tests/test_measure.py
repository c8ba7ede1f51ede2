# ------------------------------------------------------------------------------
# test_measure.py  known answers for the waveform figures
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- data files

def test_read_real_trace():
    time, value = measure.real_trace(CASES / "sine_short.dat")
    assert len(time) == 5 and value[2] == pytest.approx(1.0)


def test_read_complex_trace():
    frequency, response = measure.complex_trace(CASES / "complex_short.dat")
    assert frequency[0] == 1e6 and response[1] == pytest.approx(2 - 3j)


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "numbers_only.dat", "falling_scale.dat", "absent.dat", "nan.dat"])
def test_bad_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.real_trace(CASES / name)


def test_named_traces_known_columns(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" time vdiff vctl\n 0 0.1 1.2\n 1e-9 0.2 1.3\n 2e-9 0.3 1.4\n")
    time, (value, control) = measure.named_traces(path, ("vdiff", "vctl"))
    assert time[2] == 2e-9 and value[1] == 0.2 and control[0] == 1.2


def test_named_traces_refuses_other_names(tmp_path):
    path = tmp_path / "swapped.dat"
    path.write_text(" time vctl vdiff\n 0 1.2 0.1\n 1e-9 1.3 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.named_traces(path, ("vdiff", "vctl"))


def test_real_reader_refuses_complex():
    with pytest.raises(measure.MeasureError):
        measure.real_trace(CASES / "complex_short.dat")


def test_log_values_keeps_order():
    values = measure.log_values(CASES / "run_settled.log")
    assert values["residual_mv"] == [0.8, -2.5]
    assert values["vctl"] == [0.71, 0.93]


# ---------------------------------------------------------------- distortion

def sine(harmonics, periods=12, frequency=100e6, points=4000, offset=0.3):
    time = np.linspace(0, periods / frequency, points * periods // 10)
    value = offset + sum(a * np.sin(2 * np.pi * k * frequency * time + 0.3 * k) for k, a in harmonics.items())
    return time, value


def test_thd_known_answer():
    time, value = sine({1: 1.0, 2: 0.02, 3: 0.01})
    assert measure.thd_percent(time, value, 100e6) == pytest.approx(math.sqrt(5), rel=1e-3)


def test_thd_pure_sine_is_small():
    time, value = sine({1: 0.05})
    assert measure.thd_percent(time, value, 100e6) < 0.01


def test_thd_ignores_tenth_harmonic():
    time, value = sine({1: 1.0, 2: 0.01, 10: 0.5})
    assert measure.thd_percent(time, value, 100e6) == pytest.approx(1.0, rel=1e-3)


def test_thd_half_frequency_is_not_accepted():
    time, value = sine({1: 1.0, 2: 0.03}, periods=24)
    assert measure.thd_percent(time, value, 50e6) > 50


def test_thd_needs_ten_periods():
    time, value = sine({1: 1.0}, periods=9)
    with pytest.raises(measure.MeasureError):
        measure.thd_percent(time, value, 100e6)


def test_crossing_interpolates():
    level = measure.crossing([1e-5, 2e-5, 4e-5], [1.0, 2.0, 4.0], 3.0)
    assert level == pytest.approx(3e-5, rel=1e-6)


def test_crossing_order_of_points_does_not_matter():
    assert measure.crossing([4e-5, 1e-5, 2e-5], [4.0, 1.0, 2.0], 3.0) == pytest.approx(3e-5, rel=1e-6)


def test_crossing_never_reached():
    assert measure.crossing([1e-5, 2e-5], [1.0, 2.0], 3.0) is None


def test_crossing_already_over():
    with pytest.raises(measure.MeasureError):
        measure.crossing([1e-5, 2e-5], [4.0, 5.0], 3.0)


# ---------------------------------------------------------------- eye

def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert bits[:127] == bits[127:] and sum(bits[:127]) == 64


def eye_wave(bits, unit=800e-12, start=2e-9, delay=300e-12, one=0.05, zero=-0.05, step=10e-12):
    time = np.arange(0, start + (len(bits) + 4) * unit, step)
    index = np.floor((time - start - delay) / unit).astype(int)
    level = np.zeros_like(time)
    valid = (index >= 0) & (index < len(bits))
    level[valid] = np.where(np.array(bits)[index[valid]] == 1, one, zero)
    return time, level


def test_eye_known_answer():
    bits = measure.prbs7() * 2
    time, value = eye_wave(bits)
    opening, delay = measure.eye_opening(time, value, bits, 800e-12, 2e-9, skip=127)
    assert opening == pytest.approx(0.1, rel=1e-6)
    assert 300e-12 < delay < 1100e-12


def test_eye_inverted_polarity_is_closed():
    bits = measure.prbs7() * 2
    time, value = eye_wave(bits, one=-0.05, zero=0.05)
    opening, _ = measure.eye_opening(time, value, bits, 800e-12, 2e-9, skip=127)
    assert opening < 0


def test_eye_worst_one_sets_opening():
    bits = measure.prbs7() * 2
    time, value = eye_wave(bits)
    dip = (time > 2e-9 + 200 * 800e-12) & (time < 2e-9 + 240 * 800e-12)
    value = np.where(dip & (value > 0), 0.02, value)
    opening, _ = measure.eye_opening(time, value, bits, 800e-12, 2e-9, skip=127)
    assert opening == pytest.approx(0.07, rel=1e-6)


def test_eye_settling_pattern_is_not_judged():
    bits = measure.prbs7() * 2
    time, value = eye_wave(bits)
    value = np.where(time < 2e-9 + 100 * 800e-12, 0.0, value)
    opening, _ = measure.eye_opening(time, value, bits, 800e-12, 2e-9, skip=127)
    assert opening == pytest.approx(0.1, rel=1e-6)


def test_eye_needs_record_long_enough():
    bits = measure.prbs7() * 2
    time, value = eye_wave(bits[:100])
    with pytest.raises(measure.MeasureError):
        measure.eye_opening(time, value, bits, 800e-12, 2e-9, skip=127)


# ---------------------------------------------------------------- DC loop

def closed_loop(corner, second_pole=None, frequency=None):
    """H = H0 / (1 + L) with L = wc / (j w) times an optional pole."""
    frequency = np.logspace(2, 9, 701) if frequency is None else frequency
    s = 2j * np.pi * frequency
    gain = 2 * np.pi * corner / s
    if second_pole:
        gain = gain / (1 + s / (2 * np.pi * second_pole))
    return frequency, 1400.0 / (1 + gain)


def test_loop_single_pole():
    frequency, response = closed_loop(50e3)
    low, margin = measure.loop_figures(frequency, response)
    assert low == pytest.approx(50e3, rel=0.02)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_loop_second_pole_lowers_margin():
    frequency, response = closed_loop(50e3, second_pole=50e3)
    low, margin = measure.loop_figures(frequency, response)
    unity = 50e3 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / 50e3)), abs=0.5)
    fine, exact = closed_loop(50e3, second_pole=50e3, frequency=np.logspace(3, 6, 300001))
    expected = fine[np.nonzero(np.abs(exact) < 1400.0 / math.sqrt(2))[0][-1]]
    assert low == pytest.approx(expected, rel=0.01)


def test_loop_sign_of_response_does_not_matter():
    frequency, response = closed_loop(20e3)
    assert measure.loop_figures(frequency, -response) == pytest.approx(measure.loop_figures(frequency, response), rel=1e-6)


def test_loop_sweep_must_span_midband():
    frequency, response = closed_loop(20e3, frequency=np.logspace(2, 6, 100))
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, response)


def test_loop_without_high_pass_fails():
    frequency = np.logspace(2, 9, 100)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(frequency, np.full(100, 1400.0 + 0j))


def step_response(size, final=0.002, tau=10e-6, start=1e-6, stop=300e-6, step=20e-9):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time > start, final + size * np.exp(-(time - start) / tau), final - size)
    return time, value


def test_settling_known_answer():
    time, value = step_response(0.6)
    settle, peak, final = measure.settling(time, value, 1e-6, 0.01, 50e-6)
    assert settle == pytest.approx(10e-6 * math.log(60), rel=1e-3)
    assert peak == pytest.approx(0.6, rel=5e-3)
    assert final == pytest.approx(0.002, abs=1e-9)


def test_settling_keeps_sign_of_excursion():
    time, value = step_response(-0.6, final=-0.003)
    settle, peak, final = measure.settling(time, value, 1e-6, 0.01, 50e-6)
    assert settle == pytest.approx(10e-6 * math.log(60), rel=1e-3)
    assert peak == pytest.approx(-0.6, rel=5e-3)
    assert final == pytest.approx(-0.003, abs=1e-9)


def test_settling_inside_band_is_zero():
    time, value = step_response(0.005)
    assert measure.settling(time, value, 1e-6, 0.01, 50e-6)[0] == 0.0


def test_settling_record_too_short():
    time, value = step_response(0.6, tau=100e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, value, 1e-6, 0.01, 50e-6)


def test_window_mean_of_square_wave():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where(time % 2e-9 < 1e-9, 1.0, -0.5)
    assert measure.window_mean(time, value, 0.0, 4e-9) == pytest.approx(0.25, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, value, 1e-9, 5e-9)


def test_in_range():
    assert measure.in_range([0.2, 1.2, 1.6], 1.8)
    assert not measure.in_range([0.2, 1.7], 1.8)
    assert not measure.in_range([0.1, 1.2], 1.8)


# ---------------------------------------------------------------- operating point

def test_residual_settled():
    assert measure.residual_fault(3.0, 0.8, 1.8) == ""


def test_residual_unsettled_in_range():
    assert "exceeds" in measure.residual_fault(-250.0, 0.8, 1.8)


def test_residual_sink_railed_is_not_void():
    assert measure.residual_fault(40.0, 0.05, 1.8) == ""
    assert measure.residual_fault(-40.0, 1.75, 1.8) == ""


def test_residual_missing_value():
    assert "not measured" in measure.residual_fault(math.nan, 0.8, 1.8)
    assert "not measured" in measure.residual_fault(1.0, None, 1.8)


def test_eye_worst_zero_sets_opening():
    bits = measure.prbs7() * 2
    time, value = eye_wave(bits)
    bump = (time > 2e-9 + 150 * 800e-12) & (time < 2e-9 + 190 * 800e-12)
    value = np.where(bump & (value < 0), -0.01, value)
    opening, _ = measure.eye_opening(time, value, bits, 800e-12, 2e-9, skip=127)
    assert opening == pytest.approx(0.06, rel=1e-6)
