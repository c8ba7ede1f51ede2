#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post.py  figures from the files a bench run wrote
# ------------------------------------------------------------------------------
"""Usage: post.py STEP [STEP ...]

Each step reads the run folder ($SIGNOFF_DIR, else the current folder) and
prints its figures as 'name = number'. A step that cannot measure prints an
error line and exits 1, which voids the run.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import stimulus  # noqa: E402

THD_LIMIT_PCT = 3.0


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def show(name, number):
    print(f"{name} = {number:.6g}")


# ---------------------------------------------------------------- steps

def residual():
    values = measure.log_values(folder() / "run.log")
    residuals, controls = values.get("residual_mv", []), values.get("vctl", [])
    if not residuals or len(residuals) != len(controls):
        raise measure.MeasureError(f"run.log holds {len(residuals)} residual_mv and {len(controls)} vctl lines")
    for residual_mv, vctl in zip(residuals, controls):
        fault = measure.residual_fault(residual_mv, vctl, supply())
        if fault:
            raise measure.MeasureError(fault)


def loop():
    worst_corner, worst_margin = -math.inf, math.inf
    for current in stimulus.LOOP_CURRENTS_UA:
        frequency, response = measure.complex_trace(folder() / f"loop_{current}.dat")
        corner, margin = measure.loop_figures(frequency, response)
        show(f"fl{current}_khz", corner / 1e3)
        show(f"pm{current}_deg", margin)
        worst_corner, worst_margin = max(worst_corner, corner), min(worst_margin, margin)
    show("fl_khz", worst_corner / 1e3)
    show("pm_deg", worst_margin)


def thd():
    time, value = measure.real_trace(folder() / "thd.dat")
    show("thd_pct", measure.thd_percent(time, value, stimulus.THD_FREQUENCY))


def eye():
    time, value = measure.real_trace(folder() / "eye.dat")
    bits = measure.prbs7() * stimulus.EYE_PATTERNS
    opening, delay = measure.eye_opening(time, value, bits, stimulus.EYE_UNIT, stimulus.EYE_START, skip=127)
    show("eye_mv", opening * 1e3)
    show("eye_delay_ps", delay * 1e12)


def thd_points(run):
    """(pk-pk input in uA, THD in %) of each dr_<level>.dat in run, by rising input."""
    points = []
    for path in Path(run).glob("dr_*.dat"):
        match = re.fullmatch(r"dr_(\d+)\.dat", path.name)
        if not match:
            raise measure.MeasureError(f"{path.name}: not a dr_<pk-pk uA>.dat file")
        time, value = measure.real_trace(path)
        points.append((int(match[1]), measure.thd_percent(time, value, stimulus.THD_FREQUENCY)))
    if not points:
        raise measure.MeasureError(f"{run}: no dr_<pk-pk uA>.dat files")
    return sorted(points)


def dr():
    levels, figures = [], []
    for level, figure in thd_points(folder()):
        levels.append(level * 1e-6 / (2 * math.sqrt(2)))
        figures.append(figure)
        show(f"thd{level}_pct", figure)
    noise = measure.log_values(folder() / "run.log").get("in_rms_ua", [math.nan])[-1] * 1e-6
    if not noise > 0:
        raise measure.MeasureError("run.log gives no positive in_rms_ua")
    level = measure.crossing(levels, figures, THD_LIMIT_PCT)
    if level is None:
        print(f"note: THD stays under {THD_LIMIT_PCT:g}% up to the largest input, so dr_db is a lower bound")
        level = max(levels)
    show("dr_db", 20 * math.log10(level / noise))


def recovery():
    time, (value, control) = measure.named_traces(folder() / "recovery.dat", ("vdiff", "vctl"))
    settle, peak, final = measure.settling(time, value, stimulus.RECOVERY_START, stimulus.RECOVERY_BAND, stimulus.RECOVERY_TAIL)
    show("settle_us", settle * 1e6)
    show("peak_mv", peak * 1e3)
    show("final_mv", final * 1e3)
    show("vctl_end_v", control[-1])


def overload():
    time, (value, control) = measure.named_traces(folder() / "overload.dat", ("vdiff", "vctl"))
    bits = measure.prbs7() * stimulus.EYE_PATTERNS
    opening, delay = measure.eye_opening(time, value, bits, stimulus.EYE_UNIT, stimulus.EYE_START, skip=127)
    show("eye_mv", opening * 1e3)
    show("eye_delay_ps", delay * 1e12)

    judged = time >= stimulus.EYE_START + 127 * stimulus.EYE_UNIT
    show("swing_mv", (value[judged].max() - value[judged].min()) * 1e3)

    # the last whole pattern, whose mean is what the integrator sees
    end = stimulus.EYE_START + len(bits) * stimulus.EYE_UNIT
    begin = end - 127 * stimulus.EYE_UNIT
    show("final_mv", measure.window_mean(time, value, begin, end) * 1e3)
    show("vctl_end_v", measure.window_mean(time, control, begin, end))
    show("vctl_low_v", control.min())
    show("vctl_high_v", control.max())
    show("in_range", int(measure.in_range(control, supply())))


STEPS = {
    "residual": residual,
    "loop":     loop,
    "thd":      thd,
    "eye":      eye,
    "dr":       dr,
    "recovery": recovery,
    "overload": overload,
}


def main(argv):
    if not argv or any(step not in STEPS for step in argv):
        print(f"error: steps are {', '.join(STEPS)}; got {' '.join(argv) or 'none'}")
        return 1
    try:
        for step in argv:
            STEPS[step]()
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
