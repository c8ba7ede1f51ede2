# ------------------------------------------------------------------------------
# test_stimulus.py  generated PWL includes
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import stimulus  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.mark.parametrize("name", stimulus.INCLUDES)
def test_committed_include_matches_generator(tmp_path, name):
    stimulus.write_include(name, tmp_path)
    assert (tmp_path / f"{name}.inc").read_text() == (BENCHES / f"{name}.inc").read_text()


def test_overload_levels(tmp_path):
    stimulus.write_include("overload", tmp_path)
    text = (tmp_path / "overload.inc").read_text()
    assert ".subckt overload_source cathode anode" in text
    currents = [float(value) for value in re.findall(r"^\+ \S+p (\S+)u$", text, re.M)]
    assert currents[0] == 500.0 and min(currents) == 0.0 and max(currents) == 1000.0
