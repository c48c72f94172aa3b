#!/usr/bin/env python3
# ==============================================================================
# loop_figures.py    Two-pole settling estimate from a loop bench
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, settling  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise bench.BenchError("not run by signoff: no SIGNOFF_DIR")
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise bench.BenchError(f"{path}: no such log")
    log = path.read_text()
    tau, left = settling.two_pole(1e6 * bench.measured(log, "ugf_mhz"), bench.measured(log, "pm_deg"))
    print(f"two_pole_tau_ns = {1e9 * tau:.6g}")
    print(f"two_pole_error_pct = {100 * left:.6g}")
    tau, left = settling.one_pole(1e6 * bench.measured(log, "integrator_mhz"))
    print(f"integrator_tau_ns = {1e9 * tau:.6g}")
    print(f"integrator_error_pct = {100 * left:.6g}")


if __name__ == "__main__":
    bench.entry("loop_figures", main)
