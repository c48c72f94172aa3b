#!/usr/bin/env python3
# ==============================================================================
# mdac1_trim.py    Trim search at 27 C and 1.2 V, gain at the corner
# ==============================================================================
"""The production search of the trim procedure (vetra-mdac architecture,
section 2) runs on analog readings. At the trim condition one ngspice session
reads J - 1 at each word the search visits, from one input of 125 mV with the
decision forced to 0 and to +1, altering the trim pins between words.
Besides the chosen word, the words read that lie nearest J - 1 shifted by
the reading error in each direction are kept, then the gain of each is
measured at the corner's own supply and temperature, and the worst is
reported."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, stage, stage1  # noqa: E402

LEVEL   = 0.125
SWING   = 0.15
# Reading error of the production trim, vetra-mdac architecture section 5:
# back-end bias 0.04 % and resolution 0.03 %.
READING = 0.0007


def main():
    env = bench.environment()
    folder = Path(env["dir"])

    trim_condition = [f"alterparam vdd = {env['trim_vdd']}", "reset", f"option temp = {env['trim_temp']}"]
    found = stage1.jump_search(env, "search", LEVEL, before=trim_condition)
    print("words read: " + ", ".join(f"{word} ({value * 100:+.4f} %)" for word, value in found.readings.items()))

    for target in (READING, -READING):
        print(f"J - 1 target {target * 100:+.3f} %: word {found.nearest(target)}")
    chosen = sorted({found.nearest(target) for target in (0.0, READING, -READING)})

    check = [stage1.Conversion(sign * SWING, word, "zero") for word in chosen for sign in (1, -1)]
    lines, plan = stage1.body(check)
    stage1.run(folder, "corner", stage1.deck(env, "mdac1_trim at the corner", lines, stage1.control(plan, "corner")))
    residues = stage1.residues(folder / "corner.txt", plan)
    errors = {word: stage.gain_error_pct(stage.gain(residues[2 * i], residues[2 * i + 1], SWING, -SWING))
              for i, word in enumerate(chosen)}
    for word, error in errors.items():
        print(f"word {word:2d}: gain error {error:+.4f} % at the corner")
    print(f"trim_word = {found.word}")
    print(f"gain_error_pct = {max(errors.values(), key=abs):.5f}")


if __name__ == "__main__":
    bench.entry("mdac1_trim", main)
