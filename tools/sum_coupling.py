#!/usr/bin/env python3
# ==============================================================================
# sum_coupling.py    Summing-node couplings of the drawn stage-1 cell
# ==============================================================================
"""Print the couplings that extraction puts on sump and sumn, grouped by the
other net, and exit non-zero when a net that moves with the decision couples
0.02 fF or more, an output or input 0.1 fF or more, an unnamed piece of metal
0.02 fF or more, or a clocked group differs by 0.1 fF or more between the
two sides."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from vetra import bank, summing  # noqa: E402

ORDER = ["decision", "signal", "floating", "clocked", "static", "intended"]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: sum_coupling.py EXTRACTED_NETLIST")
    try:
        by_key, by_net = summing.read(argv[1])
    except bank.NetlistError as error:
        raise SystemExit(f"sum_coupling: {error}")
    keys = sorted({key for side in summing.SIDES for key in by_key[side]},
                  key=lambda key: (ORDER.index(key[0]), -max(by_key[s].get(key, 0.0) for s in summing.SIDES)))
    print(f"{'group':<10}{'net':<34}{'sump, fF':>10}{'sumn, fF':>10}")
    for kind, name in keys:
        p, n = (by_key[side].get((kind, name), 0.0) * 1e15 for side in summing.SIDES)
        print(f"{kind:<10}{name:<34}{p:>10.3f}{n:>10.3f}")
    for kind in ORDER[:3]:
        worst = max([farads for side in summing.SIDES for (k, _), farads in by_net[side].items() if k == kind] or [0.0])
        print(f"worst_{kind}_ff = {worst * 1e15:.4f}")
    worst = max(abs(by_key["p"].get(("clocked", key), 0.0) - by_key["n"].get(("clocked", key), 0.0))
                for key in summing.CLOCKED)
    print(f"worst_clocked_difference_ff = {worst * 1e15:.4f}")
    missed = summing.failures(by_key, by_net)
    for line in missed:
        print(f"missed: {line}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
