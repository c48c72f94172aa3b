#!/usr/bin/env python3
# ==============================================================================
# logic_model.py    Model decisions of a ramp and a sine
# ==============================================================================
"""Writes ramp.txt and sine.txt into the folder given, one line a conversion
with the model's stage digits, flash count, own code and DOUT, for the
logic bench to drive the correction logic with."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import codes, model, spectrum  # noqa: E402

ROOT   = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_logic.params"
COUNT  = 1024
SEED   = 7


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: logic_model.py FOLDER")
    folder = Path(sys.argv[1])
    # Past both ends of the full scale, so the outer codes saturate too
    ramp = [(n / (COUNT - 1) - 0.5) * 1.04 * codes.FULL_SCALE for n in range(COUNT)]
    sine = spectrum.coherent_inputs(COUNT, spectrum.nyquist_cycles(COUNT))
    for name, inputs in (("ramp", ramp), ("sine", sine)):
        model.run(PARAMS, inputs, folder / name, trim=16, seed=SEED)
        print(f"{name}: {COUNT} conversions in {folder / name / 'model_codes.txt'}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, ValueError) as error:
        sys.exit(f"logic_model: {error}")
