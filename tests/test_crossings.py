# ------------------------------------------------------------------------------
# test_crossings.py  crossing tables from run folders with known contents
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CORNERS = ["ff_hot", "ff_hot_lowvdd"]


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASES, tmp_path / "crossings")
    return tmp_path / "crossings"


def row(text, label):
    return next(line.split()[-len(CORNERS):] for line in text.splitlines() if line.startswith(label + "  "))


# ---------------------------------------------------------------- known answers

def test_block_figures_by_corner():
    figures = crossings.block_figures(CASES / "blocks", "buffer_ac", "ff_hot_lowvdd", ["sink_margin", "bw_mhz"])
    assert figures == {"sink_margin": 2.5, "bw_mhz": 10.0}


def test_table_places_each_corner_in_its_column(capsys):
    assert crossings.main([str(CASES), ",".join(CORNERS)]) == 0
    text = capsys.readouterr().out
    assert row(text, "start-up time") == ["1.25", "2.50"]
    assert row(text, "booster source margin") == ["0.050", "0.100"]
    assert row(text, "sink margin") == ["1.250", "2.500"]
    assert row(text, "follower inner strip current") == ["0.375", "0.420"]
    assert row(text, "THD") == ["1.50", "3.00"]
    assert row(text, "bandwidth")[:2] == ["1000", "1500"]
    assert row(text, "booster loop gain at 300 MHz") == ["1.10", "2.20"]
    assert row(text, "worst offset") == ["9.5", "4.5"]
    assert row(text, "worst sample") == ["2", "2"]
    assert row(text, "vctl, least") == ["0.400", "1.100"]
    assert row(text, "void runs") == ["0", "1"]
    assert text.startswith("The figures were measured with ``make crossings`` on 2026-12-21, tree b0545aa.")


def test_channel_figures_come_from_their_own_benches():
    figures = crossings.block_figures(CASES / "channel", None, "ff_hot_lowvdd", ["thd.thd_pct", "power.p_mw"])
    assert figures == {"thd.thd_pct": 3.0, "power.p_mw": 12.0}


def test_channel_figure_without_bench_fails():
    with pytest.raises(crossings.CrossingError, match="BENCH.FIGURE"):
        crossings.block_figures(CASES / "channel", None, "ff_hot", ["thd_pct"])


def test_samples_go_to_the_longest_corner_name():
    found = crossings.offset_samples(CASES / "offset-zero", CORNERS)
    assert [sample for sample, *_ in found["ff_hot"]] == [1, 2, 3]
    assert [sample for sample, *_ in found["ff_hot_lowvdd"]] == [1, 2]


@pytest.mark.parametrize("samples", [
    [(1, 3.0, 1.2, False), (2, -9.5, 0.4, False), (3, 6.0, 1.6, False)],
    [(3, 6.0, 1.6, False), (2, -9.5, 0.4, False), (1, 3.0, 1.2, False)],
])
def test_worst_offset_in_either_order(samples):
    assert crossings.worst_offset(samples) == (2, 9.5)


@pytest.mark.parametrize("value, decimals, text", [(-8.7e-07, 2, "0.00"), (-0.004, 2, "0.00"), (-1.25, 1, "-1.2"), (2.5, 0, "2")])
def test_number_drops_the_sign_of_zero(value, decimals, text):
    assert crossings.number(value, decimals) == text


def test_worst_offset_of_nothing_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.worst_offset([])


# ---------------------------------------------------------------- missing or garbled runs

def test_missing_run_fails(folder, capsys):
    (folder / "blocks" / "spec" / "dcloop_ac" / "ff_hot" / "run.log").unlink()
    assert crossings.main([str(folder), ",".join(CORNERS)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_figure_fails(folder):
    log = folder / "blocks" / "spec" / "postamp_ac" / "ff_hot_lowvdd" / "run.log"
    log.write_text(log.read_text().replace("gain_db", "gain"))
    assert crossings.main([str(folder), ",".join(CORNERS)]) == 1


def test_garbled_figure_fails(folder):
    log = folder / "blocks" / "spec" / "frontend_ac" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace("bw_mhz = 1.1", "bw_mhz = x1.1"))
    assert crossings.main([str(folder), ",".join(CORNERS)]) == 1


def test_corner_without_samples_fails(folder):
    shutil.rmtree(folder / "offset-zero" / "spec" / "offset" / "ff_hot_lowvdd_sample_1")
    shutil.rmtree(folder / "offset-zero" / "spec" / "offset" / "ff_hot_lowvdd_sample_2")
    assert crossings.main([str(folder), ",".join(CORNERS)]) == 1


def test_missing_run_record_fails(folder):
    (folder / "run.txt").unlink()
    assert crossings.main([str(folder), ",".join(CORNERS)]) == 1


def test_garbled_run_record_fails(folder):
    (folder / "run.txt").write_text("b0545aa\n")
    assert crossings.main([str(folder), ",".join(CORNERS)]) == 1
