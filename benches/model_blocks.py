#!/usr/bin/env python3
# ==============================================================================
# model_blocks.py    Block runs that write the model's parameters
# ==============================================================================
"""Writes model.params (the corner) and model_trim.params (27 C and 1.2 V,
which differs in stage 1's keys) in $SIGNOFF_DIR, and prints every value."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, blocks, model  # noqa: E402


def main():
    env = bench.environment()
    folder = Path(env["dir"])
    corner, trim, notes, seconds = blocks.block_parameters(env)
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    model.write_params(corner, folder / "model.params", f"corner {env['corner']}, seed {seed}")
    model.write_params(trim, folder / "model_trim.params", f"trim condition of corner {env['corner']}, seed {seed}")
    for key in model.KEYS:
        print(f"{key} = {corner[key]:.9g}")
    for key in blocks.STAGE1_KEYS:
        print(f"trim_{key} = {trim[key]:.9g}")
    for group, values in notes.items():
        for name, value in values.items():
            print(f"{group}: {name} {value}")
    for name, cpu in seconds.items():
        print(f"{name}_core_minutes = {cpu / 60:.4f}")
    print(f"core_minutes = {sum(seconds.values()) / 60:.4f}")


if __name__ == "__main__":
    bench.entry("model_blocks", main)
