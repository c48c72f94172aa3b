#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py    Writes the datasheet's plots from a sign-off run
# ==============================================================================
"""Reads the run folders that `signoff run signoff/adc.toml` left under the
folder given (build/signoff/adc/spec by default) and writes small PNG plots
into doc/. Each plot names the run it came from. A missing run or file
stops the script."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from vetra import model, settling, spicedata, spectrum  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SIZE    = (5.0, 3.2)
DPI     = 110
SOURCE  = "signoff run signoff/adc.toml"


def figure_of(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", Path(log).read_text())
    if len(found) != 1:
        raise SystemExit(f"{log}: {name} printed {len(found)} times")
    return float(found[0])


def runs(spec, bench):
    folders = sorted(path for path in (spec / bench).iterdir() if path.is_dir())
    if not folders:
        raise SystemExit(f"{spec / bench}: no runs")
    return folders


def save(fig, name, note):
    fig.text(0.01, 0.01, note, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path = ROOT / "doc" / name
    fig.savefig(path, dpi=DPI, metadata={"Software": "tools/datasheet_plots.py"})
    plt.close(fig)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# SNDR over corners and seeds
# ------------------------------------------------------------------------------
def sndr_plot(spec):
    fig, axis = plt.subplots(figsize=SIZE)
    worst = None
    for index, corner in enumerate(CORNERS):
        for folder in runs(spec, "model_sndr"):
            if not folder.name.startswith(corner + "_sample"):
                continue
            log = folder / "command.log"
            value, fast = figure_of(log, "sndr_db"), figure_of(log, "sndr_20m_db")
            axis.plot(index - 0.1, value, "o", color="C0", markersize=4)
            axis.plot(index + 0.1, fast, "s", color="C1", markersize=4)
            if worst is None or value < worst[0]:
                worst = (value, folder)
    axis.axhline(46, color="C0", linestyle="--", linewidth=0.8)
    axis.axhline(47, color="C1", linestyle=":", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("SNDR (dB)")
    axis.legend(["10 MS/s", "20 MS/s"], fontsize=7, loc="lower right")
    save(fig, "sndr_corners.png", f"model_sndr, {SOURCE}, five seeds a corner")
    return worst


def spectrum_plot(worst):
    value, folder = worst
    found = model.read_output(folder / "sine10" / "model_codes.txt")
    codes = np.array([conversion.dout for conversion in found], dtype=float)
    count = codes.size
    cycles = spectrum.nyquist_cycles(count)
    window = np.fft.rfft(codes - codes.mean())
    power = np.abs(window) ** 2
    power_db = 10 * np.log10(np.maximum(power / power[cycles], 1e-20))
    fig, axis = plt.subplots(figsize=SIZE)
    frequency = np.arange(power.size) / count * 10
    axis.plot(frequency[1:], power_db[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-110, 5)
    axis.set_title(f"{folder.name}, SNDR {value:.2f} dB", fontsize=8)
    save(fig, "spectrum.png", f"model_sndr at {folder.name}, {count} conversions at 10 MS/s, {SOURCE}")


# ------------------------------------------------------------------------------
# Stage-1 gain against the trim word, from the block runs' parameters
# ------------------------------------------------------------------------------
def stage1_gain(values, word):
    cs = values["s1_cs"] + sum(values[f"s1_bit{bit}"] for bit in range(5) if word >> bit & 1)
    cf, cp, a0 = values["s1_cf"], values["s1_cp"], values["s1_a0"]
    beta = cf / (cf + cs + cp)
    loop = 1 / (1 + 1 / (beta * a0))
    return (1 + cs / cf) * loop


def gain_plot(spec):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "model_sndr" / f"{corner}_sample_1"
        values = model.read_params(folder / "model.params")
        gains = [100 * (stage1_gain(values, word) / 2 - 1) for word in range(32)]
        axis.plot(range(32), gains, marker=".", markersize=3, linewidth=0.8, label=corner)
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlabel("trim word")
    axis.set_ylabel("stage-1 gain error (%)")
    axis.legend(fontsize=7)
    save(fig, "trim_gain.png", f"model.params of model_sndr, seed 1 at each corner, {SOURCE}")


# ------------------------------------------------------------------------------
# Stage-1 settling on the extraction
# ------------------------------------------------------------------------------
def settle_plot(spec):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = spicedata.read_table(spec / "mdac1_settle" / corner / "settle.txt",
                                     ["o1p", "o1n", "sump", "sumn", "p2", "rdy"])
        dac = settling.both_high(table["p2"], table["rdy"])
        level = max(table["p2"][1]) / 2
        start = settling.rising_edges(table["p2"], level)[-1]
        connect = [time for time in settling.rising_edges(dac, level) if time >= start][0]
        times = table["o1p"][0]
        residues = [p - n for p, n in zip(table["o1p"][1], table["o1n"][1])]
        final = spicedata.value_at(table["o1p"], connect + settling.FINAL_AFTER) \
            - spicedata.value_at(table["o1n"], connect + settling.FINAL_AFTER)
        shown = [(1e9 * (time - connect), 100 * abs(residue - final) / settling.FULL_SCALE)
                 for time, residue in zip(times, residues) if connect <= time <= connect + 30e-9]
        axis.semilogy([t for t, _ in shown], [max(e, 1e-4) for _, e in shown], linewidth=0.8, label=corner)
    axis.axhline(0.1, color="0.3", linestyle="--", linewidth=0.8)
    axis.axvline(20, color="0.6", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time after the DAC connects (ns)")
    axis.set_ylabel("residue error (% of full scale)")
    axis.set_ylim(1e-4, 300)
    axis.legend(fontsize=7)
    save(fig, "settling.png", f"mdac1_settle on the extraction of the drawn cell, {SOURCE}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default=str(ROOT / "build" / "signoff" / "adc" / "spec"))
    parser.add_argument("--only", choices=["settling", "model"], help="one group of plots")
    arguments = parser.parse_args()
    spec = Path(arguments.spec)
    if arguments.only in (None, "settling"):
        settle_plot(spec)
    if arguments.only in (None, "model"):
        spectrum_plot(sndr_plot(spec))
        gain_plot(spec)


if __name__ == "__main__":
    main()
