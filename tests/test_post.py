# ------------------------------------------------------------------------------
# test_post.py  post steps on run folders with known contents
# ------------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402
import post  # noqa: E402
import stimulus  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def write_real(path, time, value):
    path.write_text(" time vdiff\n" + "".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, value)))


def write_complex(path, frequency, response):
    path.write_text(" frequency h h\n" + "".join(f" {f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(frequency, response)))


# ---------------------------------------------------------------- residual

def test_residual_settled_passes(run, capsys):
    shutil.copy(CASES / "run_settled.log", run / "run.log")
    assert post.main(["residual"]) == 0


def test_residual_unsettled_voids(run, capsys):
    shutil.copy(CASES / "run_unsettled.log", run / "run.log")
    assert post.main(["residual"]) == 1
    assert capsys.readouterr().out.startswith("error: loop residual")


def test_residual_without_log_voids(run, capsys):
    assert post.main(["residual"]) == 1


def test_residual_without_vctl_voids(run, capsys):
    (run / "run.log").write_text("residual_mv = 1.0\n")
    assert post.main(["residual"]) == 1


def test_unknown_step_fails(run, capsys):
    assert post.main(["residue"]) == 1
    assert post.main([]) == 1


# ---------------------------------------------------------------- figures

def test_thd_step(run, capsys):
    time = np.linspace(0, 12 / stimulus.THD_FREQUENCY, 6000)
    value = np.sin(2 * np.pi * stimulus.THD_FREQUENCY * time) + 0.025 * np.sin(4 * np.pi * stimulus.THD_FREQUENCY * time)
    write_real(run / "thd.dat", time, value)
    assert post.main(["thd"]) == 0
    assert figures(capsys.readouterr().out)["thd_pct"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("worse", [500, 0])
def test_loop_step_takes_worst_of_both(run, capsys, worse):
    frequency = np.logspace(2, 9, 701)
    s = 2j * np.pi * frequency
    for current in (0, 500):
        corner, pole = (60e3, 60e3) if current == worse else (20e3, None)
        gain = 2 * np.pi * corner / s / (1 + (s / (2 * np.pi * pole) if pole else 0))
        write_complex(run / f"loop_{current}.dat", frequency, 1400 / (1 + gain))
    assert post.main(["loop"]) == 0
    found = figures(capsys.readouterr().out)
    better = 500 - worse
    assert found["fl_khz"] == found[f"fl{worse}_khz"] > found[f"fl{better}_khz"]
    assert found["pm_deg"] == found[f"pm{worse}_deg"] < found[f"pm{better}_deg"]


def test_loop_step_missing_file(run, capsys):
    frequency = np.logspace(2, 9, 71)
    write_complex(run / "loop_0.dat", frequency, np.full(71, 1400 + 0j))
    assert post.main(["loop"]) == 1


def test_eye_step(run, capsys):
    bits = measure.prbs7() * stimulus.EYE_PATTERNS
    time = np.arange(0, stimulus.EYE_START + (len(bits) + 4) * stimulus.EYE_UNIT, 10e-12)
    index = np.clip(np.floor((time - stimulus.EYE_START - 400e-12) / stimulus.EYE_UNIT).astype(int), 0, len(bits) - 1)
    value = np.where(np.array(bits)[index] == 1, 0.03, -0.02)
    write_real(run / "eye.dat", time, value)
    assert post.main(["eye"]) == 0
    assert figures(capsys.readouterr().out)["eye_mv"] == pytest.approx(50.0, rel=1e-6)


def test_dr_step(run, capsys):
    time = np.linspace(0, 12 / stimulus.THD_FREQUENCY, 6000)
    for amplitude, distortion in ((100, 0.01), (200, 0.02), (400, 0.04)):
        value = np.sin(2 * np.pi * stimulus.THD_FREQUENCY * time) + distortion * np.sin(4 * np.pi * stimulus.THD_FREQUENCY * time)
        write_real(run / f"dr_{amplitude}.dat", time, value)
    (run / "run.log").write_text("in_rms_ua = 1.0\n")
    assert post.main(["dr"]) == 0
    rms_at_limit = 300e-6 / (2 * math.sqrt(2))
    assert figures(capsys.readouterr().out)["dr_db"] == pytest.approx(20 * math.log10(rms_at_limit / 1e-6), abs=0.01)


def test_dr_step_without_noise_fails(run, capsys):
    time = np.linspace(0, 12 / stimulus.THD_FREQUENCY, 6000)
    write_real(run / "dr_100.dat", time, np.sin(2 * np.pi * stimulus.THD_FREQUENCY * time))
    write_real(run / "dr_200.dat", time, np.sin(2 * np.pi * stimulus.THD_FREQUENCY * time))
    (run / "run.log").write_text("residual_mv = 1.0\n")
    assert post.main(["dr"]) == 1


@pytest.mark.parametrize("order", [("0.8", "-250.0"), ("-250.0", "0.8")])
def test_residual_any_unsettled_point_voids(run, capsys, order):
    (run / "run.log").write_text("".join(f"residual_mv = {residual}\nvctl = 0.9\n" for residual in order))
    assert post.main(["residual"]) == 1
