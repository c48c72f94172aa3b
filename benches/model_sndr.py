#!/usr/bin/env python3
# ==============================================================================
# model_sndr.py    SNDR of the real-number model after trim
# ==============================================================================
"""Block runs of the same netlists at the corner and seed give the model its
parameters at the corner and at the trim condition. The trim procedure reads
the model's forced-code outputs at the trim condition and chooses the word,
which is then held while the model converts a coherent -1 dBFS sine near
Nyquist at the corner's own supply and temperature, at 10 and 20 MS/s."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, blocks, model, spectrum, trim  # noqa: E402

COUNT        = 4096         # conversions of the sine record
NOMINAL_SEED = 1


def seed():
    """The run's mismatch seed, which also seeds the model's noise.

    A run without mismatch has an empty SIGNOFF_SEED and takes noise seed 1."""
    text = os.environ.get("SIGNOFF_SEED")
    if text is None:
        raise bench.BenchError("not run by signoff: no SIGNOFF_SEED")
    if text == "":
        return NOMINAL_SEED
    try:
        return int(text)
    except ValueError:
        raise bench.BenchError(f"SIGNOFF_SEED is {text!r}, not an integer") from None


def main():
    env = bench.environment()
    folder = Path(env["dir"])
    noise_seed = seed()

    # --------------------------------------------------------------------------
    # Block runs
    # --------------------------------------------------------------------------
    params, trim_params = blocks.parameter_files(env, folder)

    # --------------------------------------------------------------------------
    # Trim on the model's codes at the trim condition
    # --------------------------------------------------------------------------
    started = os.times()
    levels = trim.levels()

    def read_codes(word, test):
        place = folder / "trim" / f"word{word:02d}_{test}"
        found = model.run(trim_params, levels, place, trim=word, test=test, seed=noise_seed)
        return [conversion.dout for conversion in found]

    search = trim.choose(read_codes)
    print("words read: " + ", ".join(f"{word} ({value * 100:+.4f} %)" for word, value in search.readings.items()))
    with open(folder / "trim.txt", "w") as table:
        table.write("# word  J - 1 from codes at the trim condition\n")
        for word, value in sorted(search.readings.items()):
            table.write(f"{word:4d}  {value:+.6e}\n")
    print(f"trim_word = {search.word}")

    # --------------------------------------------------------------------------
    # SNDR at the corner with the word held
    # --------------------------------------------------------------------------
    cycles = spectrum.nyquist_cycles(COUNT)
    inputs = spectrum.coherent_inputs(COUNT, cycles)
    figures = {}
    for rate, name in ((10, "sndr_db"), (20, "sndr_20m_db")):
        found = model.run(params, inputs, folder / f"sine{rate}", trim=search.word, rate=rate,
                          seed=noise_seed)
        figures[name] = spectrum.sndr_db([conversion.dout for conversion in found], cycles)
    print(f"sine: {COUNT} conversions, {cycles} cycles, -1 dBFS, seed {noise_seed}")
    ended = os.times()
    model_cpu = sum(getattr(ended, name) - getattr(started, name) for name in ("user", "system", "children_user", "children_system"))
    print(f"trim and sine runs of the model: {model_cpu / 60:.3f} core-minutes")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    bench.entry("model_sndr", main)
