#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  channel model fitted from the block benches
# ------------------------------------------------------------------------------
"""Usage: model.py

The command of the bench 'model'. In $SIGNOFF_DIR it runs the block decks
and the channel's ac deck on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the
parameters of model/camtia.va, writes them as camtia_fit.inc, simulates the
model, and prints the figures. Exits 1 when a run or a fit fails.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np  # noqa: E402

import fit  # noqa: E402
import measure  # noqa: E402

BLOCK_DECKS = ("frontend_ac", "postamp_ac", "buffer_ac", "dcloop_ac", "ac")
MODEL_DECK = ROOT / "benches" / "model_ac.sp"
CONFIG = ROOT / "signoff" / "camtia.toml"

# Each response is fitted up to 1.5 times its own -3 dB frequency, which
# holds the band edge that sets the channel's bandwidth. The load is fitted
# over the whole sweep, because its inductance shows only above 5 GHz.
WINDOW = 1.5
F_MAX_LOAD = 2e10
F_MIN_NOISE = 100e6

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"failed!|cannot open|unable to open|undefined parameter|not a valid .* line", re.I)


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- decks

def bench_cells(config=CONFIG, bench="model"):
    """Schematic paths of the cells that the bench lists, which $SIGNOFF_NETLIST holds."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{config}: {error}") from None
    pattern = settings.get("library", {}).get("schematic", "")
    for entry in settings.get("bench", []):
        if entry.get("name") == bench and entry.get("cell") and "{cell}" in pattern:
            return {(ROOT / pattern.format(cell=cell)).resolve() for cell in entry["cell"]}
    raise ModelError(f"{config}: no bench {bench} with its cells and a schematic pattern")


def flatten(path, cells, top=True):
    """Lines of a deck with its includes read in and the listed cells' files left out.

    The cells come from $SIGNOFF_NETLIST, so their own includes are dropped.
    The top deck loses its title line, an included file its .end.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such deck or include")
    lines = path.read_text(errors="replace").splitlines()
    if top:
        lines = lines[1:]
    out = []
    for line in lines:
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            target = (path.parent / match[1]).resolve()
            if target not in cells:
                out += flatten(target, cells, top=False)
        elif not top and line.strip().lower() == ".end":
            continue
        else:
            out.append(line)
    return out


def run(name, body, folder, includes):
    """Run one deck in its own subfolder; return (subfolder, log text)."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    deck = [f"{name}  for the channel model"] + [f'.include "{path}"' for path in includes] + body
    (place / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / "run.log").write_text(log)
    fault = problem(log, done.returncode)
    if fault:
        raise ModelError(f"{name}: {fault} (see {place / 'run.log'})")
    return place, log


def problem(log, returncode):
    """Why a run's results are worthless, or '' when they stand."""
    if returncode != 0:
        return f"ngspice exit {returncode}"
    bad = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if bad:
        return f"ngspice: {bad[0]}"
    # a fit on the transient fallback's unsettled bias would look valid
    if "transient op finished" in log.lower():
        return "the operating point converged only by the transient fallback"
    return ""


def values(log, name):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])
    try:
        return {key: float(found[key][-1]) for key in found}
    except ValueError as error:
        raise ModelError(f"{name}: a figure is not a number ({error})") from None


def need(figures, deck, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise ModelError(f"{deck}: {', '.join(missing)} not measured")
    return [figures[name] for name in names]


# ---------------------------------------------------------------- fit

def parameters(folder, logs):
    fe, pa, bf = (folder / name for name in BLOCK_DECKS[:3])
    p = {}

    # Load first, then the input pole pair from the transfer over the fitted
    # load, so that the pair takes up what the load's fit leaves out.
    f_zt, zt = measure.complex_trace(fe / "frontend_zt.dat")
    f_zo, zout = measure.complex_trace(fe / "frontend_zout.dat")
    if len(f_zt) != len(f_zo) or any(abs(a / b - 1) > 1e-9 for a, b in zip(f_zt, f_zo)):
        raise ModelError("frontend_zt.dat and frontend_zout.dat hold different frequencies")
    load = p["r_load"], p["l_load"], p["tau_load"], p["c_out"] = fit.inductor_load(f_zo, zout, F_MAX_LOAD)
    top = WINDOW * fit.bandwidth(f_zt, zt)
    p["a_in"], p["f0_in"], p["q_in"] = fit.pole_pair(f_zt, zt / fit.load_impedance(f_zt, *load), top)
    r_in, = need(values(logs["frontend_ac"], "frontend_ac"), "frontend_ac", "r_in_ohm")
    p["r_in"] = r_in

    # frontend static curve, normalized to its own slope
    _, data = measure.read_table(fe / "frontend_dc.dat")
    _, p["k2_in"], p["k3_in"] = fit.polynomial_curve(data[:, 0], data[:, 1])

    # post-amplifier and its output limit
    f_pa, h_pa = measure.complex_trace(pa / "postamp_gain.dat")
    p["a_pa"], p["f0_pa"], p["q_pa"] = fit.pole_pair(f_pa, h_pa, WINDOW * fit.bandwidth(f_pa, h_pa))
    _, data = measure.read_table(pa / "postamp_dc.dat")
    if data.shape[1] != 3:
        raise ModelError("postamp_dc.dat: expected the sweep, the pin voltage and the output")
    _, p["v_sat"] = fit.limit_curve(data[:, 1], data[:, 2])

    # buffer into 150 fF
    f_bf, h_bf = measure.complex_trace(bf / "buffer_gain.dat")
    p["a_buf"], p["f_buf"] = fit.single_pole(f_bf, h_bf, WINDOW * fit.bandwidth(f_bf, h_bf))
    v_cm, = need(values(logs["buffer_ac"], "buffer_ac"), "buffer_ac", "v_outcm")
    p["v_cm"] = v_cm

    # noise
    f_n, density = measure.real_trace(fe / "frontend_noise.dat")
    p["i_white"], p["i_rise"] = fit.white_and_rising(f_n, density, F_MIN_NOISE)
    vn_nv, = need(values(logs["postamp_ac"], "postamp_ac"), "postamp_ac", "vn_nv")
    p["e_pa"] = vn_nv * 1e-9

    # DC loop: crossover of transimpedance, sink gm and integrator unity gain
    fu, gm_ms, sink_ua = need(values(logs["dcloop_ac"], "dcloop_ac"), "dcloop_ac", "fu_hz", "gm_sink_ms", "i_sink_ua")
    if abs(sink_ua / 500 - 1) > 0.01:
        raise ModelError(f"dcloop_ac: the sink carries {sink_ua:.4g} uA, not 500 uA, so its operating point did not settle")
    zt_dc = abs(p["a_in"] * p["r_load"] * p["a_pa"] * p["a_buf"])
    p["f_hp"] = zt_dc * gm_ms * 1e-3 * fu
    return p


def equations(p, frequency):
    """Differential transimpedance that the model's equations give, small signal."""
    s = 2j * np.pi * np.asarray(frequency, float)
    high_pass = s / (s + 2 * np.pi * p["f_hp"])
    omega_in, omega_pa = 2 * np.pi * p["f0_in"], 2 * np.pi * p["f0_pa"]
    pair = p["a_in"] / (1 + s / (p["q_in"] * omega_in) + (s / omega_in) ** 2)
    load = fit.load_impedance(frequency, p["r_load"], p["l_load"], p["tau_load"], p["c_out"])
    postamp = p["a_pa"] / (1 + s / (p["q_pa"] * omega_pa) + (s / omega_pa) ** 2)
    buffer = p["a_buf"] / (1 + s / (2 * np.pi * p["f_buf"]))
    return high_pass * pair * load * postamp * buffer


CARD_ORDER = ("r_in", "f_hp", "a_in", "f0_in", "q_in", "r_load", "l_load", "tau_load", "c_out", "k2_in", "k3_in",
              "a_pa", "f0_pa", "q_pa", "v_sat", "a_buf", "f_buf", "v_cm", "i_white", "i_rise", "e_pa")


def card(p, corner):
    lines = ["* camtia_fit.inc  model card written by scripts/model.py; do not edit",
             f"* fitted from the block benches at {corner}",
             ".model camtia_fit camtia ("]
    lines += [f"+ {name:<8} = {p[name]:.6e}" for name in CARD_ORDER]
    return "\n".join(lines + ["+ )", ""])


# figures printed, as (name, parameter, scale)
PRINTED = (("r_in_ohm", "r_in", 1), ("f_hp_khz", "f_hp", 1e-3), ("a_in", "a_in", 1), ("f0_in_mhz", "f0_in", 1e-6),
           ("q_in", "q_in", 1), ("r_load_ohm", "r_load", 1), ("l_load_nh", "l_load", 1e9),
           ("tau_load_ps", "tau_load", 1e12),            ("c_out_ff", "c_out", 1e15), ("k2_in_per_ma", "k2_in", 1e-3), ("k3_in_per_ma2", "k3_in", 1e-6),
           ("a_pa", "a_pa", 1), ("f0_pa_mhz", "f0_pa", 1e-6), ("q_pa", "q_pa", 1), ("v_sat_v", "v_sat", 1),
           ("a_buf", "a_buf", 1), ("f_buf_mhz", "f_buf", 1e-6), ("v_cm_v", "v_cm", 1),
           ("i_white_pa", "i_white", 1e12), ("i_rise_pa", "i_rise", 1e12), ("e_pa_nv", "e_pa", 1e9))


# ---------------------------------------------------------------- main

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: the signoff environment lacks {error}")
        return 1
    try:
        logs, cells = {}, bench_cells()
        for name in BLOCK_DECKS:
            _, logs[name] = run(name, flatten(ROOT / "benches" / f"{name}.sp", cells), folder, [header, netlist])

        # the transistor channel at this corner
        channel = values(logs["ac"], "ac")
        bw_channel, residual_mv, vctl = need(channel, "ac", "bw_mhz", "residual_mv", "vctl")
        fault = measure.residual_fault(residual_mv, vctl, vdd)
        if fault:
            raise ModelError(f"ac: {fault}")

        p = parameters(folder, logs)
        (folder / "model_ac").mkdir(exist_ok=True)
        (folder / "model_ac" / "camtia_fit.inc").write_text(card(p, corner))
        place, log = run("model_ac", MODEL_DECK.read_text().splitlines()[1:], folder, [])
        model = values(log, "model_ac")
        bw_model, zt_model, peaking, in_rms = need(model, "model_ac", "bw_mhz", "zt_dbohm", "peaking_db", "in_rms_ua")
        # the compiled model must follow its own equations
        f_model, _ = measure.complex_trace(place / "model_zt.dat")
        keep = f_model >= 1e6
        bw_equations = fit.bandwidth(f_model[keep], equations(p, f_model[keep])) / 1e6
        if abs(bw_model / bw_equations - 1) > 0.01:
            raise ModelError(f"model_ac: the compiled model gives {bw_model:.4g} MHz, its equations {bw_equations:.4g} MHz")
        sources = need(model, "model_ac", "out_white_uv", "out_rising_uv", "out_postamp_uv")
        if not all(source > 0 for source in sources):
            raise ModelError("model_ac: a noise source of the model is silent in .noise")
    except (ModelError, fit.FitError, measure.MeasureError) as error:
        print(f"error: {error}")
        return 1

    for name, key, scale in PRINTED:
        print(f"{name} = {p[key] * scale:.6g}")
    print(f"channel_bw_mhz = {bw_channel:.6g}")
    print(f"equations_bw_mhz = {bw_equations:.6g}")
    print(f"zt_dbohm = {zt_model:.6g}")
    print(f"peaking_db = {peaking:.6g}")
    print(f"in_rms_ua = {in_rms:.6g}")
    for name, number in zip(("out_white_uv", "out_rising_uv", "out_postamp_uv"), sources):
        print(f"{name} = {number:.6g}")
    print(f"bw_mhz = {bw_model:.6g}")
    print(f"bw_error_pct = {100 * abs(bw_model - bw_channel) / bw_channel:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
