#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py   datasheet curves from the model and bench runs
# ==============================================================================

import argparse
import glob
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from isard import measure, model, records  # noqa: E402

WIDTH, HEIGHT, DPI = 6.0, 3.2, 110


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def worst_corner(corners):
    return min(corners, key=lambda name: model.simulate_sndr(corners[name])[0])


def linearity(corners, corner, out):
    params = corners[corner]
    dnl, inl = model.dnl_inl(model.transitions(params, mismatch_seed=1))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH, HEIGHT * 1.4), sharex=True)
    upper.plot(np.arange(1, len(dnl) + 1), dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, len(inl) + 1), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"model, {corner}, mismatch seed 1, noise off")
    save(figure, out / "model_linearity.png")


def transfer(corners, corner, out):
    params = corners[corner]
    vin = np.linspace(0, params.vref, 4001)
    codes = model.convert(params, vin, noise=False, mismatch_seed=1)
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.plot(vin, codes, linewidth=0.8)
    axes.set_xlabel("vin (V)")
    axes.set_ylabel("code")
    axes.set_title(f"model transfer curve, {corner}, mismatch seed 1, noise off")
    save(figure, out / "model_transfer.png")


def spectrum(corners, corner, out, points=4096):
    params = corners[corner]
    sndr, codes, cycles = model.simulate_sndr(params, points=points, mismatch_seed=1, noise_seed=1)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power_db = 10 * np.log10(np.maximum(power / power[cycles], 1e-20))
    frequency = np.arange(len(power)) / points / params.frame_s / 1e3
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.plot(frequency[1:], power_db[1:], linewidth=0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"model, {corner}, {points} points, {cycles * 1e-3 / points / params.frame_s:.2f} kHz, "
                   f"SNDR {sndr:.1f} dB")
    save(figure, out / "model_spectrum.png")


# ------------------------------------------------------------------------------
# Offset over mismatch samples
# ------------------------------------------------------------------------------

def offsets(trim_folder, out):
    trimmed, untrimmed = [], []
    for log in sorted(glob.glob(os.path.join(trim_folder, "*", "command.log"))):
        figures = measure.parse_figures(open(log).read())
        if "offset_signed_mv" not in figures or "offset_untrimmed_signed_mv" not in figures:
            raise measure.MeasureError(f"{log}: no offset figures")
        trimmed.append(figures["offset_signed_mv"])
        untrimmed.append(figures["offset_untrimmed_signed_mv"])
    if not trimmed:
        raise measure.MeasureError(f"no trim samples under {trim_folder}")
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    bins = np.arange(-40, 41, 2.5)
    axes.hist(untrimmed, bins=bins, alpha=0.6, label="at trim code 128")
    axes.hist(trimmed, bins=bins, alpha=0.8, label="after trim")
    axes.set_xlabel("offset at the comparator (mV)")
    axes.set_ylabel("samples")
    axes.legend()
    corners = sorted({Path(log).parent.name.split("_sample")[0] for log in glob.glob(os.path.join(trim_folder, "*", "command.log"))})
    axes.set_title(f"trim bench, {len(trimmed)} mismatch samples at {', '.join(corners)}")
    save(figure, out / "offset_trim.png")


# ------------------------------------------------------------------------------
# Strikes on the hardened nodes
# ------------------------------------------------------------------------------

def strikes(run_folder, out, charge=250e-15):
    """strike_node.sp on the models and cells of a bench run folder (extracted cells)."""
    header, cells = Path(run_folder).resolve() / "header.spice", Path(run_folder).resolve() / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise measure.MeasureError(f"missing {path}")
    deck = (ROOT / "benches" / "strike_node.sp").read_text()
    title, rest = deck.split("\n", 1)
    with tempfile.TemporaryDirectory() as work:
        waves = Path(work) / "strike.txt"
        rest = rest.replace(".endc", f"wrdata {waves} v(vg) v(sgate)\n.endc")
        text = "\n".join([title, f".include {header}", f".include {cells}", f".param qstrike={charge:g}", rest])
        (Path(work) / "strike.sp").write_text(text)
        (Path(work) / ".spiceinit").write_text("set ngbehavior=hsa\n")
        result = subprocess.run(["ngspice", "-b", "strike.sp"], cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or not waves.is_file():
            raise measure.MeasureError("strike run failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
        time, columns = measure.read_wrdata(str(waves), ["vg", "sgate"])
    time = np.array(time)
    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT), sharey=True)
    for axes, node, start in ((left, "vg", 8e-6), (right, "sgate", 9e-6)):
        window = (time > start - 0.2e-9) & (time < start + 1.5e-9)
        axes.plot((time[window] - start) * 1e9, np.array(columns[node])[window], linewidth=0.8)
        axes.set_title(f"{node}, {charge * 1e15:.0f} fC")
        axes.set_xlabel("time after strike (ns)")
    left.set_ylabel("V")
    save(figure, out / "strike_nodes.png")


def main():
    parser = argparse.ArgumentParser(description="write the datasheet's curves")
    parser.add_argument("--model", default="build/model", help="make model-records run folder")
    parser.add_argument("--trim", default="build/offset64/tt/spec/trim", help="trim bench sample folders")
    parser.add_argument("--cells", default="build/model/tt/spec/model/tt", help="a run folder with extracted cells")
    parser.add_argument("--out", default="doc/figures", type=Path)
    args = parser.parse_args()
    try:
        corners = records.load(args.model)
        worst = worst_corner(corners)
        transfer(corners, "tt", args.out)
        linearity(corners, worst, args.out)
        spectrum(corners, worst, args.out)
        offsets(args.trim, args.out)
        strikes(args.cells, args.out)
    except (model.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
