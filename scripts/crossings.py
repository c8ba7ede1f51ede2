#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  block figures at the crossing corners
# ------------------------------------------------------------------------------
"""Usage: crossings.py FOLDER CORNERS [COMMAND]

FOLDER holds the blocks/, devices/ and offset-zero/ output of make crossings and its
run.txt (the date and the tree of the run), and CORNERS the corner names
with commas between them. A missing run or figure stops the script, so a
table is never printed with a hole in it.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

# ---------------------------------------------------------------- figures of each block
# run folder, bench, title, then (figure, label, unit, decimals); with no
# bench, each figure is named BENCH.FIGURE
BLOCKS = (
    ("channel", None, "Channel rows", (
        ("ac.zt_dbohm", "transimpedance", "dBohm", 1),
        ("ac.bw_mhz", "bandwidth", "MHz", 0),
        ("ac.peaking_db", "peaking", "dB", 2),
        ("noise.in_rms_ua", "input noise", "uA rms", 3),
        ("thd.thd_pct", "THD", "%", 2),
        ("eye.eye_mv", "eye opening", "mV", 1),
        ("power.p_mw", "power", "mW", 2),
    )),
    ("blocks", "frontend_ac", "Frontend, drawn", (
        ("v_in", "in", "V", 3),
        ("v_g1", "M1 gate", "V", 3),
        ("mb_drop", "drop across the booster source", "V", 3),
        ("a_loop", "booster loop gain at 300 MHz", "", 2),
        ("zt_dbohm", "transimpedance", "dBohm", 1),
        ("bw_mhz", "bandwidth", "MHz", 0),
        ("peaking_db", "peaking", "dB", 2),
    )),
    ("devices", "frontend_op", "Frontend devices, schematic", (
        ("m1_margin", "M1 margin, signal side", "V", 3),
        ("m1r_margin", "M1 margin, replica side", "V", 3),
        ("m3_margin", "M3 margin", "V", 3),
        ("mb_margin", "booster source margin", "V", 3),
        ("i_m2_ua", "booster current", "uA", 0),
        ("a_boost", "booster gain", "", 2),
        ("f0_ghz", "input section f0", "GHz", 2),
        ("q", "input section Q", "", 2),
    )),
    ("devices", "postamp_op", "Post-amplifier devices, schematic", (
        ("tail_margin", "first tail margin", "V", 3),
        ("tail2_margin", "second tail margin", "V", 3),
    )),
    ("blocks", "postamp_ac", "Post-amplifier, drawn", (
        ("v_ocm", "output common mode", "V", 3),
        ("gain_db", "gain", "dB", 2),
        ("bw_mhz", "bandwidth", "MHz", 0),
        ("peaking_db", "peaking", "dB", 2),
    )),
    ("blocks", "buffer_ac", "Buffer, drawn", (
        ("v_outcm", "output common mode", "V", 3),
        ("gain_db", "gain", "dB", 2),
        ("bw_mhz", "bandwidth", "MHz", 0),
    )),
    ("devices", "buffer_op", "Buffer devices, schematic", (
        ("sink_margin", "sink margin", "V", 3),
        ("strip_fol_ma", "follower inner strip current", "mA", 3),
    )),
    ("blocks", "dcloop_ac", "DC cancellation loop", (
        ("i_stand_ua", "standing sink current", "uA", 0),
        ("i_sink_max_ua", "signal sink, top of range", "uA", 0),
        ("v_vctl_max", "vctl, top of range", "V", 3),
        ("a0_db", "integrator DC gain", "dB", 1),
        ("fc_khz", "loop crossover, estimate", "kHz", 1),
        ("pm_est_deg", "phase margin, estimate", "deg", 1),
    )),
    ("blocks", "bias_start", "Bias", (
        ("t_start_us", "start-up time", "us", 2),
        ("i_fe_ua", "frontend M3 current, one side", "uA", 1),
        ("i_leak_ua", "start-up leakage", "uA", 3),
        ("v_vb3", "vb3", "V", 3),
    )),
)

SAMPLE = re.compile(r"_sample_(\d+)$")


class CrossingError(Exception):
    """Raised when a run or a figure is missing or unreadable."""


# ---------------------------------------------------------------- reading runs

def figure(values, name, where):
    """The last number printed under name, which must be finite."""
    numbers = values.get(name)
    if not numbers:
        raise CrossingError(f"{where}: {name} was not printed")
    if not math.isfinite(numbers[-1]):
        raise CrossingError(f"{where}: {name} is not a number")
    return numbers[-1]


def block_figures(folder, bench, corner, names):
    """{name: value} from the run.log of one run, and its post.log where there is one."""
    if bench is None:
        found = {}
        for name in names:
            owner, _, short = name.partition(".")
            if not short:
                raise CrossingError(f"{name}: expected BENCH.FIGURE")
            found[name] = block_figures(folder, owner, corner, [short])[short]
        return found
    run = Path(folder) / "spec" / bench / corner
    try:
        values = measure.log_values(run / "run.log")
        if (run / "post.log").is_file():
            for name, numbers in measure.log_values(run / "post.log").items():
                values.setdefault(name, []).extend(numbers)
    except measure.MeasureError as error:
        raise CrossingError(str(error)) from None
    return {name: figure(values, name, run / "run.log") for name in names}


def offset_samples(folder, corners):
    """{corner: [(sample, vos_mv, vctl, void)]} from the run folders of the offset bench.

    A folder belongs to the longest corner name it starts with, so ff_hot
    never takes the samples of ff_hot_lowvdd.
    """
    runs = Path(folder) / "spec" / "offset"
    if not runs.is_dir():
        raise CrossingError(f"{runs}: no such folder")
    found = {corner: [] for corner in corners}
    for run in sorted(runs.iterdir()):
        match = SAMPLE.search(run.name)
        owners = [corner for corner in corners if run.name.startswith(corner + "_") or run.name == corner]
        if not match or not owners:
            continue
        corner = max(owners, key=len)
        try:
            values = measure.log_values(run / "run.log")
        except measure.MeasureError as error:
            raise CrossingError(str(error)) from None
        post = run / "post.log"
        void = post.is_file() and "error:" in post.read_text(errors="replace")
        found[corner].append((int(match[1]), figure(values, "vos_mv", run), figure(values, "vctl", run), void))
    for corner, samples in found.items():
        if not samples:
            raise CrossingError(f"{runs}: no sample of corner {corner}")
    return found


def worst_offset(samples):
    """(sample, vos_mv) of the sample with the largest offset."""
    if not samples:
        raise CrossingError("no samples")
    sample, vos_mv, _, _ = max(samples, key=lambda entry: abs(entry[1]))
    return sample, abs(vos_mv)


# ---------------------------------------------------------------- tables

def heading(index, title):
    line = f"3.{index}. {title}"
    return line + "\n" + "-" * len(line) + "\n\n"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def number(value, decimals):
    text = f"{value:.{decimals}f}"
    return text.lstrip("-") if float(text) == 0 else text


def block_tables(folder, corners):
    out = []
    for index, (runs, bench, title, figures) in enumerate(BLOCKS, start=1):
        columns = [block_figures(folder / runs, bench, corner, [name for name, *_ in figures]) for corner in corners]
        rows = [[label, unit] + [number(column[name], decimals) for column in columns]
                for name, label, unit, decimals in figures]
        out.append(heading(index, title)
                   + (f"The table gives the {bench} bench at each crossing.\n\n" if bench else
                      "The table gives the channel's rows at each crossing, with the extracted frontend, post-amplifier and buffer.\n\n")
                   + table(["figure", "unit"] + list(corners), rows))
    return out


def offset_table(folder, corners, index):
    found = offset_samples(folder, corners)
    rows = [["samples", ""], ["worst offset", "mV"], ["worst sample", ""],
            ["vctl, least", "V"], ["vctl, greatest", "V"], ["void runs", ""]]
    for corner in corners:
        samples = found[corner]
        sample, vos_mv = worst_offset(samples)
        controls = [vctl for _, _, vctl, _ in samples]
        cells = [str(len(samples)), number(vos_mv, 1), str(sample),
                 number(min(controls), 3), number(max(controls), 3), str(sum(void for *_, void in samples))]
        for row, cell in zip(rows, cells):
            row.append(cell)
    title = "Offset at zero photocurrent"
    return (heading(index, title)
            + "The table gives the offset bench at zero average photocurrent, where vctl "
            "shows whether the standing sink keeps the signal sink in its range.\n\n"
            + table(["figure", "unit"] + list(corners), rows))


def run_record(folder):
    """(date, tree) of the run, from the run.txt that make crossings writes first."""
    record = Path(folder) / "run.txt"
    if not record.is_file():
        raise CrossingError(f"{record}: no such file")
    words = record.read_text(errors="replace").split()
    if len(words) != 2 or not re.fullmatch(r"\d{4}-\d{2}-\d{2}", words[0]):
        raise CrossingError(f"{record}: expected a date and a tree")
    return words[0], words[1]


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 1
    folder, corners = Path(argv[0]), [corner for corner in argv[1].split(",") if corner]
    command = argv[2] if len(argv) == 3 else "make crossings"
    if not corners:
        print("error: no corners", file=sys.stderr)
        return 1
    try:
        date, tree = run_record(folder)
        sections = block_tables(folder, corners)
        sections.append(offset_table(folder / "offset-zero", corners, len(sections) + 1))
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"The figures were measured with ``{command}`` on {date}, tree {tree}.\n")
    print("\n\n".join(sections))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
