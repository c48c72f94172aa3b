#!/usr/bin/env python3
# ==============================================================================
# results_rst.py    Datasheet results table from a sign-off run
# ==============================================================================
"""Prints the rows of spec/table.md of a `signoff run signoff/adc.toml` as an
RST list-table, with the netlist that each row's bench simulates. A row
that cannot be matched to the configuration stops the script."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# What each bench simulates
NETLISTS = {
    "ota1_ac":           "extraction",
    "mdac1_loop":        "extraction",
    "mdac1_settle":      "extraction, stage 2 schematic",
    "mdac1_startup":     "extraction, stage 2 schematic",
    "mdac1_range":       "extraction, stage 2 schematic",
    "mdac1_trim":        "extraction, stage 2 schematic",
    "adc_run":           "extraction of stage 1, schematics",
    "adc_ramp":          "extraction of stage 1, schematics",
    "model_sndr":        "model",
    "mdac_loop":         "schematic",
    "clockgen_phases":   "schematic",
    "comparator_decide": "schematic",
    "bootstrap_stress":  "schematic",
    "subadc_threshold":  "schematic",
    "logic_sim":         "RTL",
    "logic_flow":        "routed logic",
}


def rows():
    """{about: (name, figure)} of every [[spec]] in the configuration."""
    found = {}
    for path in (ROOT / "signoff" / "adc.limits.toml", ROOT / "signoff" / "adc.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            found[spec["about"]] = (spec["name"], spec["figure"])
    return found


def netlist(name, figure):
    bench = figure.split(".")[0]
    if name == "model_agreement":
        return "model and transistors"
    if bench not in NETLISTS:
        raise SystemExit(f"no netlist is known for bench {bench}")
    return NETLISTS[bench]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: results_rst.py BUILD/signoff/adc/spec/table.md")
    known = rows()
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Least", "     - Greatest",
             "     - Unit", "     - Where", "     - Netlist", "     - Status"]
    table = Path(sys.argv[1]).read_text().splitlines()
    if len(table) < 3 or not table[0].startswith("| Row |"):
        sys.exit(f"{sys.argv[1]} is not a results table")
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            sys.exit(f"unparsed line: {line}")
        about, limit, worst, unit, where, least, greatest, status = cells
        if about not in known:
            sys.exit(f"row not in the configuration: {about}")
        name, figure = known[about]
        lines += [f"   * - {about} ({name})", f"     - {limit}", f"     - {worst}", f"     - {least}",
                  f"     - {greatest}", f"     - {unit}", f"     - {where}", f"     - {netlist(name, figure)}",
                  f"     - {status}"]
    print("\n".join(line.rstrip() for line in lines))


if __name__ == "__main__":
    main()
