# ------------------------------------------------------------------------------
# test_fingers.py  joining extracted fingers on netlists with known devices
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_fingers_join_with_flipped_drains():
    text, read, written, dummies = fingers.merge((CASES / "fingers_extracted.spice").read_text())
    assert (read, written, dummies) == (5, 2, 1)
    first = devices(text)[0]
    assert first[1:5] == ["outs", "g1", "in", "vss"]
    # X1 has drain and source the other way round, so its as adds to ad
    assert first[6:] == ["ad=1.3", "as=1.4", "pd=11", "ps=12", "w=15", "l=0.15", "nf=3"]


def test_other_lines_are_kept_in_place():
    text, *_ = fingers.merge((CASES / "fingers_extracted.spice").read_text())
    lines = text.splitlines()
    assert "X5 g1 c1 vss sky130_fd_pr__res_high_po_1p41 l=0.7" in lines
    assert "C0 in vss 3.2e-14" in lines
    assert lines.index("X5 g1 c1 vss sky130_fd_pr__res_high_po_1p41 l=0.7") > 2
    assert not any(line.startswith("X3 ") for line in lines)


def test_unlike_lengths_stay_apart():
    text, *_ = fingers.merge((CASES / "fingers_extracted.spice").read_text())
    assert [device[-1] for device in devices(text)] == ["nf=3", "nf=1"]


def test_scale_suffixes_are_read():
    text, *_ = fingers.merge(".subckt a d s\n"
                             "X0 d g s b sky130_fd_pr__pfet_01v8 ad=0.5 pd=5 as=1.5k ps=1.25k w=5 l=1\n"
                             "X1 d g s b sky130_fd_pr__pfet_01v8 ad=0.5 pd=5 as=0.5 ps=5 w=5 l=1\n.ends\n")
    assert devices(text)[0][6:10] == ["ad=1", "as=1500.5", "pd=10", "ps=1255"]


def test_scale_letters_are_read():
    line = "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=392.6 ps=2.85266k w=5 l=0.5"
    found = fingers.parameters(line.split()[6:], line)
    assert found["ps"] == pytest.approx(2852.66)
    assert found["as"] == pytest.approx(392.6)


@pytest.mark.parametrize("text, message", [
    (".subckt a d s\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=1 l=1\n.ends\n", "cannot read"),
    (".subckt a d s\nX0 d g s b sky130_fd_pr__nfet_01v8 pd=1 as=1 ps=1 w=1 l=1\n.ends\n", "no ad"),
    (".subckt a d s\nX0 d g s sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n.ends\n", "four nets"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n", "no .subckt"),
    (".subckt a d s\nC0 d s 1e-15\n.ends\n", "no transistor"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(fingers.FingerError, match=message):
        fingers.merge(text)


def test_missing_file_fails(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert capsys.readouterr().out.startswith("error:")
    assert not (tmp_path / "out.spice").exists()
