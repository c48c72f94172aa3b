#!/usr/bin/env python3
# ==============================================================================
# range_table.py    Table of the trim range over many seeds
# ==============================================================================
"""Prints one line per seed of an mdac1_range run with --samples, and exits
non-zero when a seed misses a range row or gave no reading."""

import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import carries  # noqa: E402

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "adc.limits.toml"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: range_table.py SPEC_FOLDER SEEDS")
    folder, seeds = Path(argv[1]), int(argv[2])
    bounds = carries.limits(LIMITS)
    readings, missed = {}, {}
    for seed in range(1, seeds + 1):
        runs = sorted(folder.glob(f"*_sample_{seed}/command.log"))
        try:
            if len(runs) != 1:
                raise carries.ReadingError(f"{len(runs)} logs for seed {seed} under {folder}")
            readings[seed] = carries.read_log(runs[0].read_text(), runs[0])
            missed[seed] = carries.failures(readings[seed], bounds)
        except carries.ReadingError as error:
            missed[seed] = [f"no reading ({error})"]
    steps = sorted({code for reading in readings.values() for code in reading["steps"]})
    print(f"{'Seed':>4} {'Span %':>8} {'Step %':>8} {'Inside %':>9} " + " ".join(f"{'Into ' + str(code):>8}" for code in steps) + "  Failures")
    for seed in range(1, seeds + 1):
        if seed not in readings:
            print(f"{seed:4d} {'':>8} {'':>8} {'':>9} " + " ".join(f"{'':>8}" for _ in steps) + "  " + "; ".join(missed[seed]))
            continue
        reading = readings[seed]
        print(f"{seed:4d} {reading['span_pct']:8.4f} {reading['step_pct']:8.5f} {reading['inside_pct']:9.4f} "
              + " ".join(f"{reading['steps'].get(code, float('nan')):8.5f}" for code in steps)
              + "  " + (", ".join(missed[seed]) or "none"))
    spans = [reading["span_pct"] for reading in readings.values()]
    if len(spans) > 1:
        print(f"span over {len(spans)} seeds: {min(spans):.4f} to {max(spans):.4f} %, mean {statistics.mean(spans):.4f} %, "
              f"sigma {statistics.stdev(spans):.4f} %")
    failed = [seed for seed, names in missed.items() if names]
    print(f"{len(failed)} of {seeds} seeds fail" + (": " + " ".join(map(str, failed)) if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
