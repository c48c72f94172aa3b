# ==============================================================================
# model.py    Parameter file and runs of the converter model
# ==============================================================================
"""The real-number model (model/*.sv) reads one parameter file of key = value
lines in SI units. Every key must be there once with a finite number, so a
missing, unknown, repeated or garbled key raises here and stops the model."""

import math
import re
import subprocess
from collections import namedtuple
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
SOURCES = ROOT / "model" / "sources.f"
MODEL   = ROOT / "build" / "model" / "converter.vvp"
STAGES  = 6

# ------------------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------------------
KEYS = (["vref", "period", "amplify", "amplify_20m"]
        + [f"s{k}_{name}" for k in range(1, STAGES + 1)
           for name in ("cs", "cf", "cp", "a0", "tau", "slew", "noise")]
        + [f"s1_bit{bit}" for bit in range(5)]
        + [f"sub{k}_offset_{side}" for k in range(1, STAGES + 1) for side in ("high", "low")]
        + ["flash_offset_high", "flash_offset_middle", "flash_offset_low"])

TEST_CODES = {"normal": 0, "minus": 1, "zero": 2, "plus": 3}

# The part of Python's float syntax that the model's reader accepts
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

Conversion = namedtuple("Conversion", "input digits flash own_code dout")


class ModelError(Exception):
    """A model that could not be built or run, or output that could not be read."""


def number(text, where):
    """Finite value of a decimal number, or ValueError."""
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{text}' is not finite")
    return value


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def read_params(path):
    """Every key of the contract once, as a dict of floats."""
    values = {}
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{line_number}"
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, text = line.partition("=")
        key, text = key.strip(), text.strip()
        if not equals or not key or not text:
            raise ValueError(f"{where}: not a line of key = value: '{line}'")
        if key not in KEYS:
            raise ValueError(f"{where}: unknown key '{key}'")
        if key in values:
            raise ValueError(f"{where}: repeated key '{key}'")
        values[key] = number(text, where)
    check_keys(values, path)
    return values


def write_params(values, path, comment=""):
    """One key = value line per key, in the contract's order, after the comment."""
    check_keys(values, path)
    lines = [f"# {line}".rstrip() for line in comment.splitlines()]
    for key in KEYS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: {key} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{path}: {key} = {value} is not finite")
        lines.append(f"{key:<22}= {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def check_keys(values, path):
    missing = [key for key in KEYS if key not in values]
    unknown = [key for key in values if key not in KEYS]
    if missing:
        raise ValueError(f"{path}: missing " + ", ".join(missing))
    if unknown:
        raise ValueError(f"{path}: unknown " + ", ".join(unknown))


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def build():
    """Compile the model unless build/model/converter.vvp is newer than its sources."""
    names = [line.strip() for line in SOURCES.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    sources = [SOURCES] + [ROOT / name for name in names]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ModelError("missing model sources: " + ", ".join(missing))
    if MODEL.is_file() and MODEL.stat().st_mtime > max(path.stat().st_mtime for path in sources):
        return MODEL

    MODEL.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "converter_tb", "-o", str(MODEL),
                             "-f", str(SOURCES)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("model build failed:\n" + result.stdout + result.stderr)
    return MODEL


def run_files(params_path, inputs_path, output_path, trim=16, test="normal", rate=10, seed=1):
    """Run the model on files as they are; a failed run raises ModelError."""
    if test not in TEST_CODES:
        raise ValueError(f"test '{test}', expected one of {', '.join(TEST_CODES)}")
    if not (isinstance(trim, int) and 0 <= trim <= 31):
        raise ValueError(f"trim word {trim}, expected 0 to 31")
    if rate not in (10, 20):
        raise ValueError(f"rate {rate} MS/s, expected 10 or 20")
    if not isinstance(seed, int):
        raise ValueError(f"seed {seed} is not an integer")

    model = build()
    Path(output_path).unlink(missing_ok=True)
    command = ["vvp", "-n", str(model), f"+params={params_path}", f"+inputs={inputs_path}",
               f"+output={output_path}", f"+trim={trim}", f"+test={TEST_CODES[test]}",
               f"+rate={rate}", f"+seed={seed}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or "FATAL" in log or not Path(output_path).is_file():
        raise ModelError(f"model run failed (exit {result.returncode}):\n{log}")
    return read_output(output_path)


def run(params_path, inputs, folder, trim=16, test="normal", rate=10, seed=1):
    """Conversions of the inputs (differential, V), one Conversion each."""
    inputs = [float(value) for value in inputs]
    if not inputs:
        raise ValueError("no inputs")
    if not all(math.isfinite(value) for value in inputs):
        raise ValueError("an input is not finite")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs_path = folder / "model_inputs.txt"
    inputs_path.write_text("".join(f"{value!r}\n" for value in inputs))
    conversions = run_files(params_path, inputs_path, folder / "model_codes.txt",
                            trim=trim, test=test, rate=rate, seed=seed)

    if len(conversions) != len(inputs):
        raise ModelError(f"{len(conversions)} conversions for {len(inputs)} inputs")
    for conversion, value in zip(conversions, inputs):
        if abs(conversion.input - value) > 1e-9 * max(1.0, abs(value)):
            raise ModelError(f"input {conversion.input} read back for {value}")
    return conversions


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def read_output(path):
    """Conversions of a model output file, which must end with its count."""
    conversions = []
    count = None
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{line_number}"
        if line.startswith("# conversions "):
            count = int(line.split()[2])
            continue
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 11:
            raise ModelError(f"{where}: {len(fields)} fields, expected 11")
        index = int(fields[0])
        digits = tuple(int(field) for field in fields[2:8])
        flash, own_code, dout = (int(field) for field in fields[8:11])
        if index != len(conversions):
            raise ModelError(f"{where}: conversion {index}, expected {len(conversions)}")
        if any(digit not in (-1, 0, 1) for digit in digits) or not 0 <= flash <= 3:
            raise ModelError(f"{where}: decisions out of range")
        if not (0 <= own_code <= 255 and 0 <= dout <= 255):
            raise ModelError(f"{where}: code out of range")
        conversions.append(Conversion(float(fields[1]), digits, flash, own_code, dout))
    if count is None:
        raise ModelError(f"{path}: no closing count, the run did not finish")
    if count != len(conversions):
        raise ModelError(f"{path}: {len(conversions)} conversions of {count}")
    return conversions
