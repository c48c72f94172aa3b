# ==============================================================================
# test_carries.py    Trim-range readings of many seeds
# ==============================================================================
from pathlib import Path

import pytest

from vetra import carries

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "adc.limits.toml"
LOG = """code  0: gain 1.959700
code  7: gain 1.977800
code  8: gain 1.980400
code 15: gain 1.998500
code 16: gain 2.001100
code 31: gain 2.040000
step into  8: 0.13000 %
step into 16: 0.13000 %
inside_pct = 2.00000
span_pct = 4.01500
step_pct = 0.12952
largest_step_pct = 0.13000
untrimmed_error_pct = 0.05500
"""


def test_a_log_is_read_whole():
    reading = carries.read_log(LOG)
    assert reading["gains"] == {0: 1.9597, 7: 1.9778, 8: 1.9804, 15: 1.9985, 16: 2.0011, 31: 2.04}
    assert reading["steps"] == {8: 0.13, 16: 0.13}
    assert reading["span_pct"] == 4.015
    assert reading["largest_step_pct"] == 0.13


@pytest.mark.parametrize("broken", [
    LOG.replace("span_pct = 4.01500\n", ""),
    LOG.replace("span_pct = 4.01500", "span_pct = nan"),
    LOG.replace("span_pct = 4.01500", "span_pct = 4.0x"),
    LOG + "span_pct = 4.01500\n",
    "\n".join(line for line in LOG.splitlines() if not line.startswith("step into")),
    ""])
def test_a_garbled_or_short_log_fails(broken):
    with pytest.raises(carries.ReadingError):
        carries.read_log(broken)


def test_the_locked_limits_are_read():
    bounds = carries.limits(LIMITS)
    assert bounds["span_pct"][0] == 4
    assert bounds["step_pct"][1] == 0.13
    assert bounds["inside_pct"][0] == 0


def test_a_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "s1_trim_span"\nfigure = "mdac1_range.span_pct"\nmin = 4\n')
    with pytest.raises(carries.ReadingError):
        carries.limits(path)


def test_failures_name_each_missed_row():
    bounds = carries.limits(LIMITS)
    reading = carries.read_log(LOG)
    assert carries.failures(reading, bounds) == []
    narrow = dict(reading, span_pct=3.999, step_pct=0.129)
    assert carries.failures(narrow, bounds) == ["span_pct"]
    wide = dict(reading, span_pct=4.04, step_pct=0.13032)
    assert carries.failures(wide, bounds) == ["step_pct"]
    outside = dict(reading, inside_pct=-0.01)
    assert carries.failures(outside, bounds) == ["inside_pct"]
