#!/usr/bin/env python3
# ==============================================================================
# mdac1_trim.py    Trim search at 27 C and 1.2 V, gain at the corner
# ==============================================================================
"""At the trim condition the jump J is read at code 0 and at each one-bit
code, from one input of 125 mV with the decision forced to 0 and to +1. The
bank is linear in its bits, so J of every word follows from those six. Words
are chosen for J = 1 and for J shifted by the reading error in each
direction, then the gain of each is measured at the corner's own supply and
temperature, and the worst is reported."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, stage, stage1  # noqa: E402

ONE_BIT = [0, 1, 2, 4, 8, 16]
LEVEL   = 0.125
SWING   = 0.15
# Reading error of the production trim, vetra-mdac architecture section 5:
# back-end bias 0.04 % and resolution 0.03 %.
READING = 0.0007


def main():
    env = bench.environment()
    folder = Path(env["dir"])
    search = [stage1.Conversion(LEVEL, code, test) for code in ONE_BIT for test in ("zero", "plus")]
    lines, plan = stage1.body(search)
    trim_condition = [f"alterparam vdd = {env['trim_vdd']}", "reset", f"option temp = {env['trim_temp']}"]
    text = stage1.deck(env, "mdac1_trim search", lines, stage1.control(plan, "search", trim_condition))
    stage1.run(folder, "search", text)
    found = stage1.residues(folder / "search.txt", plan)
    jumps = {code: (found[2 * i] - found[2 * i + 1]) / stage.VREF for i, code in enumerate(ONE_BIT)}
    base, weights = stage.bit_weights(jumps)
    words = {shift: stage.best_word(base, weights, 1 + shift) for shift in (0.0, READING, -READING)}
    for shift, word in words.items():
        print(f"J target {1 + shift:.4f}: word {word:2d}, predicted J {stage.predicted_jump(base, weights, word):.5f}")
    chosen = sorted(set(words.values()))
    check = [stage1.Conversion(sign * SWING, word, "zero") for word in chosen for sign in (1, -1)]
    lines, plan = stage1.body(check)
    stage1.run(folder, "corner", stage1.deck(env, "mdac1_trim at the corner", lines, stage1.control(plan, "corner")))
    found = stage1.residues(folder / "corner.txt", plan)
    errors = {word: stage.gain_error_pct(stage.gain(found[2 * i], found[2 * i + 1], SWING, -SWING)) for i, word in enumerate(chosen)}
    for word, error in errors.items():
        print(f"word {word:2d}: gain error {error:+.4f} % at the corner")
    print(f"trim_word = {words[0.0]}")
    print(f"gain_error_pct = {max(errors.values(), key=abs):.5f}")


if __name__ == "__main__":
    bench.entry("mdac1_trim", main)
