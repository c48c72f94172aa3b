#!/usr/bin/env python3
# ==============================================================================
# mdac1_memory.py    Stage-1 memory of the previous residue and trim word
# ==============================================================================
"""One input of -150 mV at code 16, with the decision forced to 0, is
converted after residues near each end of the range, after itself, and after
conversions at codes 31 and 0. memory_pct is the change of its residue in %
of the change of the residue before it. code_change_pct is its largest shift
after a change of word, in % of its residue after itself."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, stage, stage1  # noqa: E402

PROBE = stage1.Conversion(-0.15, 16, "zero")
FULL  = 0.24                # residue of +-0.48 V with D forced to 0
PLAN  = [stage1.Conversion(FULL, 16, "zero"), PROBE,
         stage1.Conversion(-FULL, 16, "zero"), PROBE, PROBE,
         stage1.Conversion(PROBE.vin, 31, "zero"), PROBE,
         stage1.Conversion(PROBE.vin, 0, "zero"), PROBE]


def main():
    env = bench.environment()
    lines, plan = stage1.body(PLAN)
    stage1.run(env["dir"], "memory", stage1.deck(env, "mdac1_memory", lines, stage1.control(plan, "memory")))
    found = stage1.residues(Path(env["dir"]) / "memory.txt", plan)
    labels = ["+full", "after +full", "-full", "after -full", "after itself", "code 31", "after code 31", "code 0", "after code 0"]
    for label, value in zip(labels, found):
        print(f"{label:14s} {value * 1e3:+10.4f} mV")
    print(f"memory_pct = {stage.memory_pct(found[1], found[3], found[0], found[2]):.5f}")
    print(f"code_change_pct = {stage.shift_pct(found[4], [found[6], found[8]]):.5f}")


if __name__ == "__main__":
    bench.entry("mdac1_memory", main)
