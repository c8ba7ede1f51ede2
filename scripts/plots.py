#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet plots from a signoff run
# ------------------------------------------------------------------------------
"""Usage: plots.py [RUN] [--out FOLDER] [--model-eye FILE] [--model-thd FILE]
       plots.py --rssi RUN [--out FOLDER]

RUN is the output folder of a signoff run of camtia.toml (default
build/signoff/camtia). A model eye is a file of time (s) and differential
output (V) made with the stimulus of eye.sp, and a model THD curve a file of
pk-pk input (uA) and THD (%), each with an optional first line of names. With
--rssi, RUN is a run of the rssi bench of modes.toml at the five corners, with
or without mismatch samples, and only rssi.png is drawn. Every file is read
before anything is drawn, and a missing or garbled one stops the script with
exit code 1.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import post  # noqa: E402
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {
    "tt":      "black",
    "ss_cold": "tab:blue",
    "ss_hot":  "tab:purple",
    "ff_cold": "tab:green",
    "ff_hot":  "tab:red",
}

# 700 x 420 px
WIDTH_IN = 7.0
HEIGHT_IN = 4.2
DPI = 100


# ---------------------------------------------------------------- run folders

def bench_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def corner_curves(run, bench, name, vector):
    """{corner: (scale, values)} of one vector that a bench wrote at every corner."""
    curves = {}
    for corner in CORNERS:
        scale, (values,) = measure.named_traces(bench_folder(run, bench, corner) / name, (vector,))
        curves[corner] = scale, values
    return curves


def transimpedance(run):
    return corner_curves(run, "ac", "ac.dat", "zdb")


def noise_density(run):
    curves = corner_curves(run, "noise", "noise.dat", "inoise_spectrum")
    for corner, (frequency, density) in curves.items():
        if np.any(density <= 0):
            raise measure.MeasureError(f"{bench_folder(run, 'noise', corner) / 'noise.dat'}: a noise density at or below zero")
    return curves


def crossing_phase(time, value, level, unit):
    """Mean phase, within one unit interval, at which value crosses level."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        raise measure.MeasureError(f"the eye record never crosses {level:.4g}")
    share = (level - value[index]) / (value[index + 1] - value[index])
    instants = time[index] + share * (time[index + 1] - time[index])
    mean = np.angle(np.mean(np.exp(2j * np.pi * instants / unit)))
    return (mean % (2 * np.pi)) / (2 * np.pi) * unit


def fold(time, value):
    """Judged bits of an eye record folded over two unit intervals.

    The crossings land at 0, 1 and 2 unit intervals, so two whole eyes are
    drawn. Returns (phase, value, opening), with NaN where the trace wraps.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    unit = stimulus.EYE_UNIT
    bits = measure.prbs7() * stimulus.EYE_PATTERNS
    opening, _ = measure.eye_opening(time, value, bits, unit, stimulus.EYE_START, skip=127)
    judged = time >= stimulus.EYE_START + 127 * unit
    time, value = time[judged], value[judged]
    phase = (time - crossing_phase(time, value, value.mean(), unit)) % (2 * unit)
    wraps = np.nonzero(np.diff(phase) < 0)[0] + 1
    return np.insert(phase, wraps, np.nan), np.insert(value, wraps, np.nan), opening


def read_columns(path, count=2):
    """Columns of a plain table of count numbers a row, after an optional line of names."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    names = lines[0][1].split() if lines else []
    if len(names) == count and all(re.match(r"[A-Za-z_]", name) for name in names):
        lines = lines[1:]
    rows = []
    for number, line in lines:
        words = line.split()
        if len(words) != count:
            raise measure.MeasureError(f"{path}:{number}: {len(words)} columns, expected {count}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: the first column does not rise")
    return data.T


def rssi_folders(run, corner):
    """Run folders of the rssi bench at one corner: the nominal one, else its samples in order."""
    nominal = bench_folder(run, "rssi", corner)
    if nominal.is_dir():
        return [nominal]
    samples = []
    for path in nominal.parent.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match and path.is_dir():
            samples.append((int(match[1]), path))
    if not samples:
        raise measure.MeasureError(f"{nominal}: no such folder, nor any {corner}_sample_N beside it")
    return [path for _, path in sorted(samples)]


def rssi_curves(run):
    """{corner: (photocurrent in uA, rssi in uA with one row a run)} of the rssi bench."""
    curves = {}
    for corner in CORNERS:
        current, values = None, []
        for folder in rssi_folders(run, corner):
            path = folder / "rssi.dat"
            scale, (value,) = measure.named_traces(path, ("rssi_ua",))
            if scale[0] != 0:
                raise measure.MeasureError(f"{path}: the sweep does not start in the dark")
            if value[0] <= 0:
                raise measure.MeasureError(f"{path}: a dark reading at or below zero")
            if current is not None and (len(scale) != len(current) or np.any(scale * 1e6 != current)):
                raise measure.MeasureError(f"{path}: swept over other photocurrents than the first {corner} run")
            current = scale * 1e6
            values.append(value)
        curves[corner] = current, np.array(values)
    return curves


def model_thd(path):
    level, figure = read_columns(path)
    if level[0] <= 0 or np.any(figure < 0):
        raise measure.MeasureError(f"{path}: an input at or below zero, or a negative THD")
    return level, figure


# ---------------------------------------------------------------- drawing

def new_figure(title, source, panels=1):
    figure, axes = plt.subplots(1, panels, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharey=True, squeeze=False)
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, f"Run: {source}", fontsize=7, color="dimgray")
    for panel in axes[0]:
        panel.grid(True, linewidth=0.3, color="lightgray")
    return figure, axes[0]


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def palette(path, colours=64):
    """Rewrite a PNG with a palette of colours, which keeps many anti-aliased diagonals small."""
    with Image.open(path) as image:
        flat = image.convert("RGB").quantize(colors=colours)
    flat.save(path, optimize=True)


def draw_transimpedance(curves, source, path):
    figure, (axes,) = new_figure("Differential transimpedance, zero average photocurrent", source)
    for corner, (frequency, level) in curves.items():
        axes.semilogx(frequency, level, color=COLOURS[corner], linewidth=1, label=corner)
    top = max(level.max() for _, level in curves.values())
    axes.set_ylim(top - 40, top + 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBohm)")
    axes.legend(fontsize=8)
    save(figure, path)


def draw_noise(curves, source, path):
    figure, (axes,) = new_figure("Input-referred noise density, zero average photocurrent", source)
    for corner, (frequency, density) in curves.items():
        axes.semilogx(frequency, density * 1e12, color=COLOURS[corner], linewidth=1, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (pA/\u221aHz)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    save(figure, path)


def draw_eye(eyes, source, path):
    figure, panels = new_figure("Eye at tt, PRBS7 at 1.25 Gb/s, 50 uA pk-pk on 50 uA", source, len(eyes))
    for axes, (name, (phase, value, opening)) in zip(panels, eyes.items()):
        axes.plot(phase * 1e12, value * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
        axes.set_title(f"{name}, opening {opening * 1e3:.1f} mV", fontsize=9)
        axes.set_xlim(0, 2 * stimulus.EYE_UNIT * 1e12)
        axes.set_xlabel("Time (ps)")
    panels[0].set_ylabel("Differential output (mV)")
    save(figure, path)


def draw_thd(curves, source, path):
    figure, (axes,) = new_figure("THD at 100 MHz on 300 uA average photocurrent, tt", source)
    styles = {"transistors": ("tab:blue", "o"), "model": ("tab:orange", "s")}
    for name, (level, figure_pct) in curves.items():
        colour, marker = styles[name]
        axes.plot(level, figure_pct, color=colour, marker=marker, markersize=4, linewidth=1, label=name)
    axes.axhline(post.THD_LIMIT_PCT, color="tab:red", linestyle="--", linewidth=0.8, label=f"{post.THD_LIMIT_PCT:g}% limit")
    axes.set_xlabel("Input amplitude (uA pk-pk)")
    axes.set_ylabel("THD (%)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    save(figure, path)


def draw_rssi(curves, source, path):
    count = max(len(values) for _, values in curves.values())
    shown = f"mean of {count} mismatch samples a corner" if count > 1 else "no mismatch"
    figure, (axes,) = new_figure(f"Signal-strength output into 10 kohm, {shown}", source)
    for corner, (current, values) in curves.items():
        dark = values[:, 0]
        label = f"{corner}, dark {dark.min():.1f} to {dark.max():.1f} uA" if len(dark) > 1 else f"{corner}, dark {dark[0]:.1f} uA"
        axes.plot(current, values.mean(axis=0), color=COLOURS[corner], linewidth=1, label=label)
        axes.plot(np.zeros(len(dark)), dark, linestyle="none", marker="o", markersize=3, color=COLOURS[corner])
    axes.set_xlabel("Average photocurrent (uA)")
    axes.set_ylabel("rssi (uA)")
    axes.set_xlim(left=-10)
    axes.set_ylim(bottom=0)
    volts = axes.secondary_yaxis("right", functions=(lambda ua: ua * 0.01, lambda v: v * 100))
    volts.set_ylabel("V(rssi) (V)")
    axes.legend(fontsize=8, loc="lower right", title="dots: dark readings", title_fontsize=8)
    save(figure, path)
    palette(path)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run of camtia.toml.")
    parser.add_argument("run", nargs="?", default="build/signoff/camtia")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--model-eye", help="time (s) and differential output (V) of the model")
    parser.add_argument("--model-thd", help="pk-pk input (uA) and THD (%%) of the model")
    parser.add_argument("--rssi", action="store_true", help="RUN is a run of modes.toml's rssi bench; draw rssi.png only")
    args = parser.parse_args(argv)
    run = Path(args.run)
    if args.rssi:
        return main_rssi(run, Path(args.out))

    # read everything first, so that a bad file leaves no plot behind
    try:
        if not (run / "spec").is_dir():
            raise measure.MeasureError(f"{run}: no spec folder, so not the output of a signoff run")
        zt = transimpedance(run)
        noise = noise_density(run)
        eyes = {"transistors": fold(*measure.real_trace(bench_folder(run, "eye", "tt") / "eye.dat"))}
        if args.model_eye:
            eyes["model"] = fold(*read_columns(args.model_eye))
        level, figure_pct = np.array(post.thd_points(bench_folder(run, "dr", "tt"))).T
        thd = {"transistors": (level, figure_pct)}
        if args.model_thd:
            thd["model"] = model_thd(args.model_thd)
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    every = ",".join(CORNERS)
    eye_source = f"{bench_folder(run, 'eye', 'tt')}/eye.dat" + (f", model {args.model_eye}" if args.model_eye else "")
    thd_source = f"{bench_folder(run, 'dr', 'tt')}/dr_*.dat" + (f", model {args.model_thd}" if args.model_thd else "")
    draw_transimpedance(zt, f"{run}/spec/ac/{{{every}}}/ac.dat", out / "transimpedance.png")
    draw_noise(noise, f"{run}/spec/noise/{{{every}}}/noise.dat", out / "noise.png")
    draw_eye(eyes, eye_source, out / "eye.png")
    draw_thd(thd, thd_source, out / "thd.png")
    for name in ("transimpedance", "noise", "eye", "thd"):
        print(f"wrote {out / name}.png")
    return 0


def main_rssi(run, out):
    try:
        if not (run / "spec").is_dir():
            raise measure.MeasureError(f"{run}: no spec folder, so not the output of a signoff run")
        curves = rssi_curves(run)
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    out.mkdir(parents=True, exist_ok=True)
    draw_rssi(curves, f"{run}/spec/rssi/{{{','.join(CORNERS)}}}*/rssi.dat", out / "rssi.png")
    print(f"wrote {out / 'rssi.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
