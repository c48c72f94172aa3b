#!/usr/bin/env python3
# ==============================================================================
# mdac1_range.py    Stage-1 gain over the trim codes
# ==============================================================================
"""The gain is the residue slope between inputs of +150 mV and -150 mV with
the decision forced to 0, at codes 0, 15, 16 and 31, all in one transient.
Code 16 is the power-on word, and the carry from 15 to 16 switches every bit,
so it is the largest single step of the binary bank. RANGE_CODES can name
more codes, such as the carries 7 to 8 and 23 to 24, since each code costs
two conversions."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, stage, stage1  # noqa: E402

CODES = [0, 15, 16, 31]
SWING = 0.15


def main():
    env = bench.environment()
    read = stage.parse_codes(os.environ["RANGE_CODES"]) if "RANGE_CODES" in os.environ else CODES
    conversions = [stage1.Conversion(sign * SWING, code, "zero") for code in read for sign in (1, -1)]
    lines, plan = stage1.body(conversions)
    stage1.run(env["dir"], "range", stage1.deck(env, "mdac1_range", lines, stage1.control(plan, "range")))
    found = stage1.residues(Path(env["dir"]) / "range.txt", plan)
    gains = {code: stage.gain(found[2 * i], found[2 * i + 1], SWING, -SWING) for i, code in enumerate(read)}
    for code, value in gains.items():
        print(f"code {code:2d}: gain {value:.6f}")
    for after, value in stage.carry_steps(gains).items():
        print(f"step into {after:2d}: {value:.5f} %")
    for name, value in stage.range_figures(gains).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    bench.entry("mdac1_range", main)
