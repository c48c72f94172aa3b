# ==============================================================================
# summing.py    Summing-node couplings of the drawn stage-1 cell
# ==============================================================================
"""Every coupling capacitor that extraction puts on a summing node belongs to
one group below, by the other net's flat name. A charge from a net that moves
with the decision changes the jump J alone, and one from an output acts as
feedback that did not sample, so either breaks the reading of the gain from
J that the trim relies on."""

import re

from vetra import bank

SIDES = ("p", "n")

# ------------------------------------------------------------------------------
# Groups of the other net
# ------------------------------------------------------------------------------
# Patterns are matched whole. {side} stands for p or n, and a clocked group
# holds the nets that switch together on both sides.
DECISION = [r"xarray_[xy][pn]b?", r"xarray_xdrive_\w+", r"xarray_x\w+_mid", r"xarray_(hi|lo)(keep|force)b",
            r"xarray_(normal|test1b|rdyb|ready)", r"dh|dl|hi|lo|rdy|test1|test0"]
SIGNAL   = [r"out[pn]", r"loop[pn]", r"vin[pn]"]
CLOCKED  = {
    "p1":             [r"p1"],
    "p1b":            [r"p1b"],
    "p1e":            [r"p1e"],
    "p1eb":           [r"p1eb"],
    "p2":             [r"p2"],
    "p2b":            [r"p2b"],
    "input gates":    [r"g[pn]"],
    "feedback gates": [r"gf[pn]"],
    "input boost":    [r"xboot_in[pn]_(top|bottom|control|middle)"],
    "feedback boost": [r"xboot_fb[pn]_(top|bottom|control|middle)"],
    "reset gate":     [r"xota_reset"],
    "reset boost":    [r"xota_xboost_(top|bottom|control|middle)"],
    "cmfb plates":    [r"xota_r[abcd][pn]"],
}
INTENDED = [r"sa{side}", r"sb{side}", r"sf{side}", r"xarray_t{side}[0-4]", r"xarray_q{side}[1-3]",
            r"xarray_m{side}\d+_\d+"]
STATIC   = [r"vss", r"vdd", r"vcm", r"vcmi", r"vrefp", r"vrefn", r"ib", r"cms", r"cmc", r"trim[0-4]",
            r"xarray_trimb[0-4]", r"sum[pn]",
            r"xota_(dp|dn|tail|vbnc|nb|o1p|o1n|sp|sn|vcr|zp|zn)"]

# ------------------------------------------------------------------------------
# Bounds, per net and summing node
# ------------------------------------------------------------------------------
BOUNDS = {
    "decision": 0.02e-15,      # 1.2 V swing moves J by about 0.02 %
    "signal":   0.10e-15,
    "floating": 0.02e-15,      # no potential of its own
    "clocked":  0.10e-15,      # difference between the two summing nodes
}


def matches(patterns, name, side=None):
    return any(re.fullmatch(pattern.format(side=side), name) for pattern in patterns)


def middle_nodes(units):
    """Unnamed nets that join two cap_cmim top plates over different bottom plates."""
    tops = {}
    for top, bottom in units:
        tops.setdefault(top, []).append(bottom)
    return {top for top, bottoms in tops.items() if all(bottom != top for bottom in bottoms)}


def group(name, side, middles):
    """(group, key) of a net coupled to the summing node of side."""
    if name.startswith("net_"):
        return ("intended", "bank middle node") if name in middles else ("floating", name)
    if matches(DECISION, name):
        return "decision", name
    if matches(SIGNAL, name):
        return "signal", name
    for key, patterns in CLOCKED.items():
        if matches(patterns, name):
            return "clocked", key
    if matches(INTENDED, name, side):
        return "intended", name
    if matches(STATIC, name):
        return "static", name
    raise bank.NetlistError(f"net {name} on sum{side} belongs to no group")


def read(path):
    """{side: {(group, key): farads}} and {side: {(group, name): farads}} of every coupling."""
    units, couplings = bank.read(path)
    middles = middle_nodes(units)
    by_key, by_net = {side: {} for side in SIDES}, {side: {} for side in SIDES}
    for side in SIDES:
        summing = "sum" + side
        for (a, b), farads in couplings.items():
            if summing not in (a, b) or a == b:
                continue
            other = b if a == summing else a
            kind, key = group(other, side, middles)
            by_key[side][(kind, key)] = by_key[side].get((kind, key), 0.0) + farads
            by_net[side][(kind, other)] = farads
    if not any(by_net.values()):
        raise bank.NetlistError(f"{path}: no coupling on sump or sumn")
    return by_key, by_net


def failures(by_key, by_net):
    """Lines naming every coupling past its bound."""
    found = []
    for side in SIDES:
        for (kind, name), farads in sorted(by_net[side].items()):
            if kind in ("decision", "signal", "floating") and farads >= BOUNDS[kind]:
                found.append(f"sum{side} to {name}: {farads * 1e15:.3f} fF, {kind} bound {BOUNDS[kind] * 1e15:.2f} fF")
    for key in CLOCKED:
        p, n = (by_key[side].get(("clocked", key), 0.0) for side in SIDES)
        if abs(p - n) >= BOUNDS["clocked"]:
            found.append(f"{key}: sump {p * 1e15:.3f} fF, sumn {n * 1e15:.3f} fF, "
                         f"difference bound {BOUNDS['clocked'] * 1e15:.2f} fF")
    return found
