# ==============================================================================
# bank.py    Trim-bank couplings read from an extracted netlist
# ==============================================================================
"""A bank pair is two cap_cmim units whose top plates meet at a middle node,
one with its bottom plate on the bit node and one on the summing node. Each
coupling capacitor that extraction puts between a bit node and its summing
node adds to that bit's step without following the MIM corner."""

import re
from pathlib import Path

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    """A netlist that is missing, garbled or without the bank it should hold."""


def value(word):
    """A SPICE number with its unit prefix, in SI units."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[afpnum]?)", word.lower())
    if not found:
        raise NetlistError(f"not a number: {word!r}")
    scale = 1e6 if found.group(2) == "meg" else UNITS[found.group(2)]
    return float(found.group(1)) * scale


def read(path):
    """(units, couplings): cap_cmim units as (top, bottom), and {(a, b): farads}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    units, couplings = [], {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        head = words[0][0].upper()
        if head == "X" and "cap_cmim" in words:
            nets = words[1:words.index("cap_cmim")]
            if len(nets) != 2:
                raise NetlistError(f"{path}:{number}: a cap_cmim with {len(nets)} terminals")
            units.append(tuple(nets))
        elif head == "C":
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: a capacitor without a value")
            key = tuple(sorted(words[1:3]))
            couplings[key] = couplings.get(key, 0.0) + value(words[3])
    if not units:
        raise NetlistError(f"{path}: no cap_cmim in the netlist")
    return units, couplings


def pairs(units, bit, summing):
    """Middle nodes of the pairs between bit and summing."""
    tops = {}
    for top, bottom in units:
        tops.setdefault(top, []).append(bottom)
    return sorted(top for top, bottoms in tops.items() if sorted(bottoms) == sorted([bit, summing]))


def report(path, bits, sides=("p", "n"), bit_name="xarray_t{side}{bit}", summing_name="sum{side}"):
    """Rows (side, bit, pairs, coupling to the summing node, middle-node load).

    The middle-node load is what a middle node couples to besides its own two
    bottom plates and other middle nodes, in farads per pair.
    """
    units, couplings = read(path)
    rows = []
    for side in sides:
        summing = summing_name.format(side=side)
        middles = set()
        found = []
        for bit in range(bits):
            node = bit_name.format(side=side, bit=bit)
            middle = pairs(units, node, summing)
            if len(middle) != 2 ** bit:
                raise NetlistError(f"bit {bit} of side {side}: {len(middle)} pairs, expected {2 ** bit}")
            middles |= set(middle)
            found.append((bit, node, middle))
        for bit, node, middle in found:
            coupling = couplings.get(tuple(sorted((node, summing))), 0.0)
            load = sum(c for (a, b), c in couplings.items() for x, y in ((a, b), (b, a))
                       if x in middle and y not in middles and y not in (node, summing))
            rows.append((side, bit, len(middle), coupling, load / len(middle)))
    return rows
