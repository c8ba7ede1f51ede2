# ------------------------------------------------------------------------------
# test_plots.py  reading of run folders for the datasheet plots
# ------------------------------------------------------------------------------
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402
import plots  # noqa: E402
import stimulus  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ("transimpedance", "noise", "eye", "thd")


def write_columns(path, names, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + " ".join(names) + "\n" + "".join(" " + " ".join(f"{x:.9e}" for x in row) + "\n" for row in zip(*columns)))


def eye_record(one=0.03, zero=-0.02):
    bits = measure.prbs7() * stimulus.EYE_PATTERNS
    time = np.arange(0, stimulus.EYE_START + (len(bits) + 4) * stimulus.EYE_UNIT, 10e-12)
    index = np.clip(np.floor((time - stimulus.EYE_START - 400e-12) / stimulus.EYE_UNIT).astype(int), 0, len(bits) - 1)
    return time, np.where(np.array(bits)[index] == 1, one, zero)


@pytest.fixture
def run(tmp_path):
    """A run folder with every file that the plots read, with known contents."""
    run = tmp_path / "run"
    frequency = np.logspace(5, 10, 201)
    for number, corner in enumerate(plots.CORNERS):
        level = 66.0 + number - 10 * np.log10(1 + (frequency / 1.2e9) ** 4)
        write_columns(run / "spec" / "ac" / corner / "ac.dat", ("frequency", "zdb"), frequency, level)
        density = (30 + number) * 1e-12 * np.sqrt(1 + 1e6 / frequency)
        write_columns(run / "spec" / "noise" / corner / "noise.dat", ("frequency", "inoise_spectrum"), frequency, density)
    write_columns(run / "spec" / "eye" / "tt" / "eye.dat", ("time", "vdiff"), *eye_record())
    time = np.linspace(0, 12 / stimulus.THD_FREQUENCY, 6000)
    for level, distortion in ((100, 0.01), (200, 0.02), (400, 0.04)):
        value = np.sin(2 * np.pi * stimulus.THD_FREQUENCY * time) + distortion * np.sin(4 * np.pi * stimulus.THD_FREQUENCY * time)
        write_columns(run / "spec" / "dr" / "tt" / f"dr_{level}.dat", ("time", "vdiff"), time, value)
    return run


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ---------------------------------------------------------------- reading

def test_transimpedance_known_curves(run):
    curves = plots.transimpedance(run)
    assert list(curves) == list(plots.CORNERS)
    frequency, level = curves["ss_hot"]
    assert frequency[0] == pytest.approx(1e5) and level[0] == pytest.approx(68.0, abs=1e-6)


def test_noise_known_curves(run):
    frequency, density = plots.noise_density(run)["ff_hot"]
    assert density[-1] == pytest.approx(34e-12 * np.sqrt(1 + 1e-4), rel=1e-6)


def test_crossing_phase_known_answer():
    unit = stimulus.EYE_UNIT
    time = np.arange(0, 40 * unit, 5e-12)
    value = np.sin(np.pi * (time - 300e-12) / unit)
    assert plots.crossing_phase(time, value, 0.0, unit) == pytest.approx(300e-12, abs=1e-12)
    assert plots.crossing_phase(time, -value, 0.0, unit) == pytest.approx(300e-12, abs=1e-12)


def test_fold_keeps_opening_and_two_unit_intervals():
    phase, value, opening = plots.fold(*eye_record())
    assert opening == pytest.approx(0.05, rel=1e-6)
    assert np.nanmin(phase) >= 0 and np.nanmax(phase) < 2 * stimulus.EYE_UNIT
    assert np.isnan(phase).sum() >= 100


def test_read_columns_with_and_without_names(tmp_path):
    named, plain = tmp_path / "named.txt", tmp_path / "plain.txt"
    named.write_text("ipp_ua thd_pct\n100 0.5\n200 1.5\n")
    plain.write_text("100 0.5\n200 1.5\n")
    for path in (named, plain):
        level, figure = plots.read_columns(path)
        assert list(level) == [100, 200] and list(figure) == [0.5, 1.5]


@pytest.mark.parametrize("text", ["100 0.5\n200 1.5x\n", "100 0.5 3\n200 1.5 4\n", "100 0.5\n", "200 0.5\n100 1.5\n", "100 nan\n200 1.5\n"])
def test_read_columns_garbled(tmp_path, text):
    path = tmp_path / "model.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        plots.read_columns(path)


# ---------------------------------------------------------------- whole script

def test_plots_written(run, tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out)]) == 0
    for name in NAMES:
        path = out / f"{name}.png"
        width, height = png_size(path)
        assert 600 <= width <= 800 and height > 300
        assert path.stat().st_size < 60_000


def test_plots_with_model_files(run, tmp_path, capsys):
    model_eye, model_thd = tmp_path / "model_eye.dat", tmp_path / "model_thd.dat"
    write_columns(model_eye, ("time", "vdiff"), *eye_record(0.04, -0.03))
    model_thd.write_text("100 0.8\n300 2.0\n600 5.5\n")
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out), "--model-eye", str(model_eye), "--model-thd", str(model_thd)]) == 0
    assert (out / "eye.png").is_file() and (out / "thd.png").is_file()


def test_missing_corner_draws_nothing(run, tmp_path, capsys):
    (run / "spec" / "noise" / "ff_hot" / "noise.dat").unlink()
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert "ff_hot/noise.dat: no such file" in capsys.readouterr().out
    assert not out.exists()


def test_garbled_file_draws_nothing(run, tmp_path, capsys):
    shutil.copy(CASES / "garbled.dat", run / "spec" / "eye" / "tt" / "eye.dat")
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert capsys.readouterr().out.startswith("error:")
    assert not out.exists()


def test_missing_run_folder(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path / "doc")]) == 1


def test_missing_model_file(run, tmp_path, capsys):
    assert plots.main([str(run), "--out", str(tmp_path / "doc"), "--model-thd", str(tmp_path / "absent.dat")]) == 1


# ---------------------------------------------------------------- signal strength

@pytest.fixture
def rssi_run(tmp_path):
    """A run of the rssi bench, with samples 1, 2 and 10 at tt and a nominal run elsewhere."""
    run = tmp_path / "modes"
    current = np.linspace(0, 500e-6, 11)
    for number, corner in enumerate(plots.CORNERS):
        folders = {f"tt_sample_{sample}": sample for sample in (10, 1, 2)} if corner == "tt" else {corner: 0}
        for folder, sample in folders.items():
            dark = 3.0 + number + 0.1 * sample
            write_columns(run / "spec" / "rssi" / folder / "rssi.dat", ("i-sweep", "rssi_ua"), current, dark + current * 1e5)
    return run


def test_rssi_known_curves(rssi_run):
    curves = plots.rssi_curves(rssi_run)
    assert list(curves) == list(plots.CORNERS)
    current, values = curves["tt"]
    assert current[4] == pytest.approx(200) and values.shape == (3, 11)
    assert list(values[:, 0]) == pytest.approx([3.1, 3.2, 4.0])
    current, values = curves["ff_hot"]
    assert values.shape == (1, 11) and values[0, 10] == pytest.approx(57.0)


def test_rssi_plot_written(rssi_run, tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main(["--rssi", str(rssi_run), "--out", str(out)]) == 0
    width, height = png_size(out / "rssi.png")
    assert 600 <= width <= 800 and height > 300
    assert (out / "rssi.png").stat().st_size < 60_000
    assert not (out / "eye.png").exists()


def test_rssi_missing_corner_draws_nothing(rssi_run, tmp_path, capsys):
    shutil.rmtree(rssi_run / "spec" / "rssi" / "ss_hot")
    out = tmp_path / "doc"
    assert plots.main(["--rssi", str(rssi_run), "--out", str(out)]) == 1
    assert "ss_hot_sample_N" in capsys.readouterr().out
    assert not out.exists()


@pytest.mark.parametrize("text", [
    " i-sweep rssi_ua\n 0 3.0\n 5e-05 8.0x\n",
    " time vdiff\n 0 3.0\n 5e-05 8.0\n",
    " i-sweep rssi_ua\n 5e-05 8.0\n 1e-04 13.0\n",
    " i-sweep rssi_ua\n 0 -0.2\n 5e-05 4.8\n",
])
def test_rssi_garbled_file_draws_nothing(rssi_run, tmp_path, capsys, text):
    (rssi_run / "spec" / "rssi" / "tt_sample_2" / "rssi.dat").write_text(text)
    out = tmp_path / "doc"
    assert plots.main(["--rssi", str(rssi_run), "--out", str(out)]) == 1
    assert capsys.readouterr().out.startswith("error:")
    assert not out.exists()
