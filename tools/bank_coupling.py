#!/usr/bin/env python3
# ==============================================================================
# bank_coupling.py    Bit-to-summing-node coupling of the drawn trim bank
# ==============================================================================
"""Print, for each bit of the stage-1 trim bank, the coupling that extraction
finds between its bit node and the summing node, per pair, and what each
middle node couples to elsewhere. Exits non-zero when a pair couples 0.01 fF
or more, as the architecture's layout section bounds it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from vetra import bank  # noqa: E402

BOUND = 0.01e-15               # per pair


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: bank_coupling.py EXTRACTED_NETLIST")
    try:
        rows = bank.report(argv[1], bits=5)
    except bank.NetlistError as error:
        raise SystemExit(f"bank_coupling: {error}")
    print(f"{'side':<6}{'bit':>4}{'pairs':>7}{'to sum, fF':>12}{'per pair, fF':>14}{'middle load, fF':>17}")
    worst = 0.0
    for side, bit, count, coupling, load in rows:
        print(f"{side:<6}{bit:>4}{count:>7}{coupling * 1e15:>12.4f}{coupling / count * 1e15:>14.4f}{load * 1e15:>17.4f}")
        worst = max(worst, coupling / count)
    print(f"worst_pair_coupling_ff = {worst * 1e15:.4f}")
    return 1 if worst >= BOUND else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
