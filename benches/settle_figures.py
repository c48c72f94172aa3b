#!/usr/bin/env python3
# ==============================================================================
# settle_figures.py    Stage-1 amplify-phase figures from mdac1_settle
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, settling, spicedata  # noqa: E402

COLUMNS = ["o1p", "o1n", "sump", "sumn", "p2", "rdy"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise bench.BenchError("not run by signoff: no SIGNOFF_DIR")
    table = spicedata.read_table(Path(folder) / "settle.txt", COLUMNS)
    figures = settling.amplify_figures(dict(table, dac=settling.both_high(table["p2"], table["rdy"])))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.entry("mdac1_settle", main)
