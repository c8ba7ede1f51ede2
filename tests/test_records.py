# ------------------------------------------------------------------------------
# test_records.py  noise stimulus and inputs of the model records
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "records"


def interpolated_rms(time, current):
    fine = np.linspace(time[0], time[-1], 40 * len(time))
    return math.sqrt(np.mean(np.interp(fine, time, current) ** 2))


def test_noise_rms_after_interpolation():
    time, current = records.noise_points(0.9e-6, 20e-6)
    assert interpolated_rms(time, current) == pytest.approx(0.9e-6, rel=0.03)


def test_noise_rms_scales():
    small = interpolated_rms(*records.noise_points(0.9e-6, 20e-6))
    large = interpolated_rms(*records.noise_points(1.8e-6, 20e-6))
    assert large / small == pytest.approx(2.0, rel=1e-9)


def test_noise_is_seeded():
    first, second = records.noise_points(1e-6, 1e-6)[1], records.noise_points(1e-6, 1e-6)[1]
    other = records.noise_points(1e-6, 1e-6, seed=8)[1]
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_noise_step_and_span():
    time, _ = records.noise_points(1e-6, 310e-9)
    assert time[1] - time[0] == pytest.approx(0.5e-9)
    assert time[-1] >= 310e-9


@pytest.mark.parametrize("rms, stop", [(0.0, 1e-6), (-1e-6, 1e-6), (1e-6, 0.0), (math.nan, 1e-6)])
def test_bad_noise_request_fails(rms, stop):
    with pytest.raises(records.RecordError):
        records.noise_points(rms, stop)


def test_noise_include_format(tmp_path):
    records.write_noise(tmp_path / "noise.inc", [0.0, 0.5e-9], [1e-6, -2e-6])
    text = (tmp_path / "noise.inc").read_text()
    assert "vnoise nnoise 0 pwl(" in text
    assert "+ 0.5000n -2.000000e-06" in text


def test_fitted_reads_card_and_noise():
    card, noise = records.fitted(CASES / "fit")
    assert card.name == "camtia_fit.inc"
    assert noise == pytest.approx(0.9)


def test_fitted_without_card_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.fitted(tmp_path)


def test_fitted_with_garbled_noise_fails():
    with pytest.raises(records.RecordError):
        records.fitted(CASES / "nonoise")


def test_unknown_record_fails(capsys):
    assert records.main(["spectrum", "a", "b"]) == 1
