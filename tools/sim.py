#!/usr/bin/env python3
# ==============================================================================
# sim.py    Converter at the typical corner, codes and power
# ==============================================================================
"""Runs adc_ramp at tt through signoff, prints its codes and power, and lists
every row of the run that was not met. Rows that stand in signoff/pending
are reported as pending; any other miss, or a run that printed no codes,
exits non-zero."""

import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/adc.toml"
BENCH  = "adc_ramp"
ROW    = re.compile(r"^row (\w+), (.*)$")


def pending_rows(path):
    """Row names that signoff/pending holds for the adc configuration."""
    names = set()
    for line in path.read_text().splitlines():
        key = line.split("#", 1)[0].split()
        if key and key[0].startswith("adc:spec:"):
            names.add(key[0].split(":", 2)[2])
    return names


def unmet_rows(output):
    """{row: status} for every row that signoff sim did not report as met."""
    rows = {}
    for line in output.splitlines():
        found = ROW.match(line.strip())
        if found and not found[2].startswith("met"):
            rows[found[1]] = found[2]
    return rows


def main():
    done = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    log = ROOT / "build" / "signoff" / f"adc.sim.{BENCH}" / "spec" / BENCH / "tt" / "command.log"
    if not log.is_file():
        sys.exit(f"{log} is missing: the converter did not run")
    text = log.read_text()
    print(text, end="")
    if "code_error_lsb =" not in text or "power_mw =" not in text:
        sys.exit("the run printed no codes or no power")
    pending = pending_rows(ROOT / "signoff" / "pending")
    unmet = unmet_rows(done.stdout)
    if done.returncode and not unmet:
        sys.exit(f"signoff sim exited {done.returncode} with no row to show for it")
    for name, status in unmet.items():
        print(f"{name}: {status}; " + ("it stands in signoff/pending" if name in pending else "NOT in signoff/pending"))
    sys.exit(1 if set(unmet) - pending else 0)


if __name__ == "__main__":
    main()
