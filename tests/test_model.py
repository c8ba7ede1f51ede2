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


def parameters(**changes):
    base = {"f_hp": 20e3, "a_in": 1.0, "f0_in": 2e9, "q_in": 0.7, "r_load": 234.0, "l_load": 1.9e-9,
            "tau_load": 37e-12, "c_out": 330e-15, "a_pa": 10.0, "f0_pa": 3e9, "q_pa": 0.88,
            "a_buf": 0.85, "f_buf": 10e9}
    return base | changes


def test_equations_band_gain():
    assert abs(model.equations(parameters(), [1e6])[0]) == pytest.approx(234.0 * 10.0 * 0.85, rel=1e-3)


def test_equations_sign_follows_gains():
    assert model.equations(parameters(a_pa=-10.0), [1e6])[0].real < 0
    assert model.equations(parameters(), [1e6])[0].real > 0


def test_equations_high_pass_corner():
    low = model.equations(parameters(), [20e3])[0]
    assert abs(low) == pytest.approx(234.0 * 10.0 * 0.85 / 2 ** 0.5, rel=1e-3)


def test_equations_follow_input_pole_pair():
    # at f0 the pair alone gives q_in with -90 deg; the rest is nearly flat at 10 MHz
    wide = parameters(f0_in=10e6, q_in=2.0)
    ratio = model.equations(wide, [10e6])[0] / model.equations(parameters(), [10e6])[0]
    assert abs(ratio) == pytest.approx(2.0, rel=0.02)


def test_clean_log_has_no_problem():
    assert model.problem("bw_mhz = 1367\n", 0) == ""


@pytest.mark.parametrize("log, code", [
    ("Error: unknown subckt\n", 0),
    ("meas ac bw when zdb=zlow fall=1 failed!\n", 0),
    ("Transient op finished successfully\n", 0),
    ("bw_mhz = 1367\n", 1),
])
def test_problem_found(log, code):
    assert model.problem(log, code) != ""
