#!/usr/bin/env python3
# ==============================================================================
# model_blocks.py    Block runs that write the model's parameters
# ==============================================================================
"""Writes model.params (the corner) and model_trim.params (27 C and 1.2 V,
which differs in stage 1's keys) in $SIGNOFF_DIR, and prints every value."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, blocks  # noqa: E402


def main():
    env = bench.environment()
    folder = Path(env["dir"])
    blocks.parameter_files(env, folder)


if __name__ == "__main__":
    bench.entry("model_blocks", main)
