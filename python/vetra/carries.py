# ==============================================================================
# carries.py    Trim-range readings of many seeds, with failures
# ==============================================================================
"""Reads the logs of mdac1_range runs over many seeds and holds each against
the locked limits of the three range rows."""

import math
import re
import tomllib
from pathlib import Path

ROWS = {"s1_trim_span": "span_pct", "s1_trim_step": "step_pct", "s1_untrimmed_inside_range": "inside_pct"}
GAIN = re.compile(r"(?m)^code\s+(\d+): gain (\S+)$")
STEP = re.compile(r"(?m)^step into\s+(\d+): (\S+) %$")


class ReadingError(Exception):
    """A run that gave no log, or a log without every figure."""


def limits(path):
    """{figure: (min, max)} of the range rows in a limits file."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ReadingError(f"{path}: no row {', '.join(missing)}")
    return {ROWS[name]: (rows[name].get("min", -math.inf), rows[name].get("max", math.inf)) for name in ROWS}


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReadingError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReadingError(f"{where}: {text!r} is not finite")
    return value


def read_log(text, where="log"):
    """{"gains": {code: gain}, "steps": {code: %}, and each figure by name} from one run's log."""
    reading = {"gains": {int(code): _number(value, where) for code, value in GAIN.findall(text)},
               "steps": {int(code): _number(value, where) for code, value in STEP.findall(text)}}
    for figure in (*ROWS.values(), "largest_step_pct"):
        found = re.findall(rf"(?m)^{figure} = (\S+)$", text)
        if len(found) != 1:
            raise ReadingError(f"{where}: {figure} printed {len(found)} times")
        reading[figure] = _number(found[0], where)
    if not reading["gains"] or not reading["steps"]:
        raise ReadingError(f"{where}: no gains or no carry steps")
    return reading


def failures(reading, bounds):
    """Names of the figures that miss their bounds."""
    return [figure for figure, (low, high) in bounds.items() if not low <= reading[figure] <= high]
