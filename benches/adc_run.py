#!/usr/bin/env python3
# ==============================================================================
# adc_run.py    Four codes of the whole converter from power-up
# ==============================================================================
"""VDD ramps from 0 V with every node uncharged, the clock starts at the end
of the ramp, and RST_N rises half a cycle after the first clock edge. Every
code read while DVALID is high is judged. The input common
mode alternates between VCM - 50 mV and VCM + 50 mV from one conversion to the
next (design review R5), so two judged codes fall at each."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, codes, converter  # noqa: E402

RAMP      = 50e-9
JUDGED    = [20, 100, 156, 236]
HOLD_OFF  = 17              # cycles from RST_N to the first DVALID, with one spare


def main():
    env = bench.environment()
    latency = converter.latency_edges()
    start = RAMP + 2e-9
    # The logic's reset registers see a level-low RST_N only on a clock edge in
    # the co-simulation, so RST_N is held through the first one.
    reset_at = start + bench.PERIOD / 2
    waiting = max(0, HOLD_OFF - latency + 1)
    levels = [codes.centred_inputs(code, 1)[0] for code in JUDGED]
    levels = [levels[0]] * waiting + levels
    commons = [0.6 + (0.05 if n % 2 else -0.05) for n in range(len(levels))]
    plan = converter.Plan(levels, commons, start=start, reset_at=reset_at, ramp=RAMP)
    bench.run(env["dir"], "converter", converter.deck(env, plan, latency, "adc_run from power-up"), minutes=44)
    found = converter.read_codes(Path(env["dir"]) / "outputs.txt", plan, latency, float(env["vdd"]))
    valid = [(level, code) for level, code, flag in found if flag]
    print("input_mv  code  ideal  dvalid")
    for level, code, flag in found:
        print(f"{level * 1e3:8.2f}  {code:4d}  {codes.ideal_code(level):5d}  {int(flag)}")
    if not all(flag for _, _, flag in found[waiting:]):
        raise bench.BenchError(f"DVALID was low for one of the {len(JUDGED)} judged codes")
    print(f"judged_codes = {len(valid)}")
    print(f"code_error_lsb = {codes.code_error_lsb([code for _, code in valid], [level for level, _ in valid])}")


if __name__ == "__main__":
    bench.entry("adc_run", main)
