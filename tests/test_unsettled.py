# ------------------------------------------------------------------------------
# test_unsettled.py  the residual check voids an unsettled channel run
# ------------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_unsettled_loop_voids_the_run(tmp_path):
    done = subprocess.run(["signoff", "sim", "tests/cases/unsettled.toml", "unsettled", "--corner", "tt", "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    assert "error: loop residual" in text and "exceeds 10 mV with the sink in range" in text, text
    assert "unsettled tt: residual_mv" not in text, text
