# ------------------------------------------------------------------------------
# test_netcap.py  per-net capacitance on netlists with known sums
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import netcap  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "netcap"


def test_sums_every_capacitor_on_the_net():
    totals = netcap.capacitance(CASES / "pair.spice")
    assert totals["in"] == pytest.approx(35.0)
    assert totals["inr"] == pytest.approx(35.0)
    assert totals["outs"] == pytest.approx(100.0)
    assert totals["vss"] == pytest.approx(150.0)


@pytest.mark.parametrize("word, farads", [("2e-14", 2e-14), ("30f", 30e-15), ("0.1p", 1e-13),
                                          ("1.5fF", 1.5e-15), ("400a", 4e-16)])
def test_suffixes(word, farads):
    assert netcap.value_of(word) == pytest.approx(farads)


def test_mismatch_same_in_both_orders():
    assert netcap.mismatch_pct(100.0, 110.0) == pytest.approx(10.0)
    assert netcap.mismatch_pct(110.0, 100.0) == pytest.approx(10.0)


def test_pair_prints_both_and_mismatch(capsys):
    assert netcap.main([str(CASES / "pair.spice"), "in:outs"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["in_ff = 35.00", "outs_ff = 100.00", "in_outs_mismatch_pct = 185.71"]


@pytest.mark.parametrize("args", [["pair.spice", "nowhere"], ["pair.spice", "in:"],
                                  ["pair.spice", "in:inr:outs"], ["garbled.spice", "in"],
                                  ["missing.spice", "in"]])
def test_bad_input_fails(capsys, args):
    assert netcap.main([str(CASES / args[0])] + args[1:]) == 1
    assert capsys.readouterr().out.startswith("error:")
