# ------------------------------------------------------------------------------
# test_model.py  deck assembly and figure reading of the model bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def test_flatten_reads_includes_and_leaves_out_cells():
    lines = model.flatten(CASES / "deck.sp", {(CASES / "cell.spice").resolve()})
    text = "\n".join(lines)
    assert "title line" not in text
    assert "xdut vdd 0 cell" in text
    assert ".subckt cell" not in text
    assert [line for line in lines if line.strip() == ".end"] == [".end"]


def test_flatten_keeps_unlisted_cells():
    text = "\n".join(model.flatten(CASES / "deck.sp", set()))
    assert ".subckt cell" in text


def test_flatten_missing_include_fails():
    with pytest.raises(model.ModelError):
        model.flatten(CASES / "missing.sp", set())


def test_bench_cells_from_config():
    cells = model.bench_cells(CASES / "config.toml")
    assert cells == {(model.ROOT / "cells" / "frontend.spice").resolve(), (model.ROOT / "cells" / "postamp.spice").resolve()}


def test_bench_cells_without_bench_fails():
    with pytest.raises(model.ModelError):
        model.bench_cells(CASES / "config.toml", bench="nobench")


def test_values_take_the_last_line():
    assert model.values("bw_mhz = 1\nbw_mhz = 2\n", "deck")["bw_mhz"] == 2


def test_garbled_value_fails():
    with pytest.raises(model.ModelError):
        model.values((CASES / "garbled.log").read_text(), "garbled")


def test_missing_figure_fails():
    with pytest.raises(model.ModelError):
        model.need({"bw_mhz": 1.0}, "deck", "bw_mhz", "zt_dbohm")


def test_card_holds_every_parameter():
    parameters = {name: float(index + 1) for index, name in enumerate(model.CARD_ORDER)}
    text = model.card(parameters, "tt")
    assert ".model camtia_fit camtia (" in text
    for name in model.CARD_ORDER:
        assert f"+ {name:<8} = {parameters[name]:.6e}" in text


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1
    assert "error:" in capsys.readouterr().out
