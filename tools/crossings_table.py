#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py    Datasheet table of the range crossings
# ==============================================================================
"""Prints an RST list-table, one line per row and one column per crossing,
from values.csv of a make crossings run."""

import csv
import sys
from pathlib import Path

ORDER = ["ss_cold_low", "ss_cold_high", "ff_hot_low", "ff_cold_high", "sf", "fs",
         "ss_passives_fast", "ff_passives_slow"]


def table(path):
    values, units = {}, {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
            units[entry["row"]] = entry["unit"]
    if not values:
        raise SystemExit(f"{path}: no values")
    places = [name for name in ORDER if any(name in row for row in values.values())]
    extra = sorted({name for row in values.values() for name in row} - set(places))
    if extra:
        raise SystemExit(f"{path}: crossings {', '.join(extra)} are not in the table's order")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    lines += [f"     - {name}" for name in places]
    for row, found in values.items():
        lines += [f"   * - {row} ({units[row]})"]
        lines += [f"     - {found[name]:.4g}" if name in found else "     - " for name in places]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: crossings_table.py VALUES_CSV")
    print(table(Path(sys.argv[1])))
