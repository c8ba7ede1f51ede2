# ------------------------------------------------------------------------------
# test_wells.py  well check on extracted netlists with known wells
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import wells  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_tied_wells_pass(capsys):
    assert wells.main([str(CASES / "wells_tied.spice")]) == 0
    assert "every node of 5" in capsys.readouterr().out


def test_continuation_line_is_read():
    ports, nodes = wells.read(CASES / "wells_tied.spice")
    assert ports == ["vdd", "vss", "in", "outs"]
    assert nodes["g4"] == {"device", "capacitor"}


@pytest.mark.parametrize("case, node", [("wells_floating.spice", "well_n36_06_n30_82_dw"),
                                        ("wells_pfet_well.spice", "w_n1844_n1938#")])
def test_unwired_well_fails(capsys, case, node):
    assert wells.main([str(CASES / case)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("error: 1 node(s)") and node in out


def test_node_on_capacitors_alone_fails():
    nodes = {"vdd": {"device"}, "island": {"capacitor"}, "body": {"device", "capacitor"}}
    assert wells.floating(["vdd"], nodes) == ["island"]


@pytest.mark.parametrize("case", ["wells_garbled.spice", "missing.spice"])
def test_bad_input_fails(capsys, case):
    assert wells.main([str(CASES / case)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_no_device_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt frontend vdd vss\nC0 vdd vss 1e-15\n.ends frontend\n")
    with pytest.raises(wells.NetlistError, match="no device"):
        wells.read(path)
