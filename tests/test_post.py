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


# ---------------------------------------------------------------- recovery and overload

def write_named(path, time, *columns):
    rows = zip(time, *columns)
    path.write_text(" time vdiff vctl\n" + "".join(" " + " ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))


def test_recovery_step(run, capsys):
    time = np.arange(0, 300e-6, 20e-9)
    after = time > stimulus.RECOVERY_START
    value = np.where(after, -0.001 + 0.6 * np.exp(-(time - stimulus.RECOVERY_START) / 20e-6), 0.0)
    control = np.where(after, 1.25, 0.84)
    write_named(run / "recovery.dat", time, value, control)
    assert post.main(["recovery"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["settle_us"] == pytest.approx(20 * math.log(60), rel=1e-3)
    assert found["peak_mv"] == pytest.approx(600, rel=5e-3)
    assert found["final_mv"] == pytest.approx(-1.0, abs=0.01)
    assert found["vctl_end_v"] == 1.25


def test_recovery_step_missing_file(run, capsys):
    assert post.main(["recovery"]) == 1
    assert "no such file" in capsys.readouterr().out


def test_recovery_step_garbled_file(run, capsys):
    shutil.copy(CASES / "garbled.dat", run / "recovery.dat")
    assert post.main(["recovery"]) == 1


def test_recovery_step_unsettled(run, capsys):
    time = np.arange(0, 300e-6, 20e-9)
    value = 0.6 * np.exp(-time / 200e-6)
    write_named(run / "recovery.dat", time, value, np.full(len(time), 1.0))
    assert post.main(["recovery"]) == 1
    assert "settles" in capsys.readouterr().out


def overload_wave(low_vctl=1.24):
    bits = measure.prbs7() * stimulus.EYE_PATTERNS
    time = np.arange(0, stimulus.EYE_START + (len(bits) + 4) * stimulus.EYE_UNIT, 10e-12)
    index = np.clip(np.floor((time - stimulus.EYE_START - 400e-12) / stimulus.EYE_UNIT).astype(int), 0, len(bits) - 1)
    value = np.where(np.array(bits)[index] == 1, 0.6, -0.5)
    control = np.where(time > 100e-9, low_vctl, 1.26)
    return time, value, control


def test_overload_step(run, capsys):
    write_named(run / "overload.dat", *overload_wave())
    assert post.main(["overload"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["eye_mv"] == pytest.approx(1100, rel=1e-6)
    assert found["swing_mv"] == pytest.approx(1100, rel=1e-6)
    assert found["final_mv"] == pytest.approx(1000 * (64 * 0.6 - 63 * 0.5) / 127, abs=0.5)
    assert found["vctl_end_v"] == pytest.approx(1.24)
    assert found["vctl_low_v"] == 1.24 and found["vctl_high_v"] == 1.26
    assert found["in_range"] == 1


def test_overload_step_sink_railed(run, capsys):
    write_named(run / "overload.dat", *overload_wave(low_vctl=0.1))
    assert post.main(["overload"]) == 0
    assert figures(capsys.readouterr().out)["in_range"] == 0


def test_overload_step_garbled_file(run, capsys):
    time, value, control = overload_wave()
    write_named(run / "overload.dat", time, value, control)
    text = (run / "overload.dat").read_text().splitlines()
    text[500] = text[500][:20]
    (run / "overload.dat").write_text("\n".join(text))
    assert post.main(["overload"]) == 1


@pytest.mark.parametrize("order", [("0.8", "-250.0"), ("-250.0", "0.8")])
def test_residual_any_unsettled_point_voids(run, capsys, order):
    (run / "run.log").write_text("".join(f"residual_mv = {residual}\nvctl = 0.9\n" for residual in order))
    assert post.main(["residual"]) == 1
