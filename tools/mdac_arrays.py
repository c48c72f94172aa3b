#!/usr/bin/env python3
# ==============================================================================
# mdac_arrays.py    Writes the MDAC capacitor array netlists
# ==============================================================================
"""Write spice/mdac1_array.spice and spice/mdac_array.spice.

Every capacitor is a separate minimum MIM unit, so each draws its own mismatch
and the ratios hold over the capacitor corners.
"""

import argparse
from pathlib import Path

UNIT = "w=1.15u l=1.15u"

# A three-quarter unit of Cf (one unit in series with three in parallel)
# centres the trim span in 4.000 to 4.030 % (vetra-mdac architecture, section
# 4 rule 3). With Cf of 193 units the extraction read the span 3.2 % below the
# schematic, since the middle node of every bank pair carries 0.1 to 0.8 fF of
# wiring to vss. One unit of Cf moves the span by 0.021 %, and whole units
# alone leave it outside the window at ff_hot or ss_cold.
CF_THREE_QUARTERS = 1


def mos(name, drain, gate, source, body, kind, width, length="0.13u"):
    """One kit transistor with single-finger junction areas."""
    return (f"{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={width} l={length} "
            f"as={{{width}*0.34u}} ad={{{width}*0.34u}} ps={{2*({width}+0.34u)}} pd={{2*({width}+0.34u)}}")


def units(prefix, top, bottom, count):
    return [f"x{prefix}{i} {top} {bottom} cap_cmim {UNIT}" for i in range(count)]


def title(text):
    rule = "* " + "-" * 78
    return ["", rule, f"* {text}", rule]


def side(name, s, sizes, bank_bits, fraction):
    """Capacitors and switches of one side (p or n)."""
    lines = title(f"Side {name}")
    lines += [f"* Cs half A, {sizes['a']} units"] + units(f"ca{s}", f"sum{s}", f"sa{s}", sizes["a"])
    lines += [f"* Cs half B, {sizes['b']} units"] + units(f"cb{s}", f"sum{s}", f"sb{s}", sizes["b"])
    lines += [f"* Cf, {sizes['f']} units"] + units(f"cf{s}", f"sum{s}", f"sf{s}", sizes["f"])
    if fraction:
        lines += ["* Cf trim, three quarters of a unit, one unit in series with three"]
        lines += [f"xcq{s}0 q{s}1 sum{s} cap_cmim {UNIT}"]
        lines += [f"xcq{s}{k} q{s}1 sf{s} cap_cmim {UNIT}" for k in (1, 2, 3)]
    for bit in range(bank_bits):
        lines += [f"* Trim bit {bit}, {2 ** bit} series pairs joined at their top plates"]
        for pair in range(2 ** bit):
            lines += [f"xct{s}{bit}_{pair}a m{s}{bit}_{pair} t{s}{bit} cap_cmim {UNIT}",
                      f"xct{s}{bit}_{pair}b m{s}{bit}_{pair} sum{s} cap_cmim {UNIT}"]
        wide = 2 if bit < 3 else 4
        lines += [f"xtg{s}{bit} t{s}{bit} sa{s} trim{bit} trimb{bit} vdd vss tgate wn={wide}u wp={2 * wide}u",
                  mos(f"xmto{s}{bit}", f"t{s}{bit}", f"trimb{bit}", "vrefn", "vss", "nmos", "1u")]
    return lines


def switches(s, sizes, top_phase):
    """Links, DAC and top-plate switches of one side."""
    w = sizes["switch"]
    other = "n" if s == "p" else "p"
    lines = ["* Links to half B and Cf on the boosted gate"]
    lines += [mos(f"xmlb{s}", f"sa{s}", f"g{s}", f"sb{s}", "vss", "nmos", w["link"]),
              mos(f"xmlf{s}", f"sa{s}", f"g{s}", f"sf{s}", "vss", "nmos", w["link"])]
    lines += ["* DAC, half A high unless D opposes this side"]
    lines += [mos(f"xmahi{s}", f"sa{s}", f"y{other}b", "vrefp", "vdd", "pmos", w["pmos"]),
              mos(f"xmalo{s}", f"sa{s}", f"x{other}", "vrefn", "vss", "nmos", w["nmos"])]
    lines += ["* DAC, half B low unless D favours this side"]
    lines += [mos(f"xmbhi{s}", f"sb{s}", f"x{s}b", "vrefp", "vdd", "pmos", w["pmos"]),
              mos(f"xmblo{s}", f"sb{s}", f"y{s}", "vrefn", "vss", "nmos", w["nmos"])]
    lines += ["* Top-plate reset"]
    lines += [mos(f"xmtop{s}", f"sum{s}", top_phase, "vcmi", "vss", "nmos", w["top"])]
    return lines


def wires(s, sizes):
    c = sizes["wire"]
    return ["* Wire estimates",
            f"xcwsum{s} sum{s} vss cparasitic c={c['sum']}",
            f"xcwsa{s}  sa{s}  vss cparasitic c={c['half']}",
            f"xcwsb{s}  sb{s}  vss cparasitic c={c['half']}",
            f"xcwsf{s}  sf{s}  vss cparasitic c={c['f']}"]


FORCING = """* TEST 01 forces D = -1, 10 forces D = 0, 11 forces D = +1, each ready at once.
xnormal  test1 test0 normal vdd vss nor2
xhikeep  hi normal hikeepb vdd vss nand2
xhiforce test1 test0 hiforceb vdd vss nand2
xhi      hikeepb hiforceb dh vdd vss nand2
xtest1b  test1 test1b vdd vss inv
xlokeep  lo normal lokeepb vdd vss nand2
xloforce test1b test0 loforceb vdd vss nand2
xlo      lokeepb loforceb dl vdd vss nand2
xrdyb    rdy rdyb vdd vss inv
xrdy     rdyb normal ready vdd vss nand2
xdrive   pa dh dl ready xp xpb xn xnb yp ypb yn ynb vdd vss dacdrive"""


def array(name, about, sizes, bank_bits, fraction, top_phase, forcing):
    ports = "vdd vss sap san sbp sbn sfp sfn gp gn sump sumn vrefp vrefn vcmi"
    ports += " " + " ".join(f"trim{bit}" for bit in reversed(range(bank_bits))) if bank_bits else ""
    ports += " test1 test0" if forcing else ""
    ports += f" {top_phase} pa hi lo rdy" + (" dh dl" if forcing else "")
    rule = "* " + "=" * 78
    lines = [rule, f"* {name}.spice    {about}", rule,
             "* Written by tools/mdac_arrays.py; edit the generator, not this file.",
             "* Caps are minimum MIM units (1.15 um square, 2.17 fF) so ratios hold over",
             "* the cap corners. The middle nodes of the pairs and of the three-quarter",
             "* unit have no DC path, so the simulation options carry rshunt.", "",
             ".include gates.spice", "", f".subckt {name} {ports}"]
    lines += title("Decision and DAC drive")
    lines += FORCING.split("\n") if forcing else ["xdrive pa hi lo rdy xp xpb xn xnb yp ypb yn ynb vdd vss dacdrive"]
    if bank_bits:
        lines += title("Trim complements")
        lines += [f"xinvt{bit} trim{bit} trimb{bit} vdd vss inv" for bit in range(bank_bits)]
    for s, label in (("p", "p"), ("n", "n")):
        lines += side(label, s, sizes, bank_bits, fraction)
        lines += switches(s, sizes, top_phase)
        lines += wires(s, sizes) if sizes["wire"] else []
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


# Stage 1 is drawn, so its extraction carries the wiring and it has no estimates
STAGE1 = {"a": 89, "b": 90, "f": 187,
          "switch": {"link": "12u", "pmos": "12u", "nmos": "6u", "top": "4u"},
          "wire": {}}
BACKEND = {"a": 19, "b": 18, "f": 37,
           "switch": {"link": "3u", "pmos": "3u", "nmos": "1.5u", "top": "1u"},
           "wire": {"sum": "10f", "half": "8f", "f": "10f"}}


def main():
    if CF_THREE_QUARTERS not in (0, 1):
        raise SystemExit(f"CF_THREE_QUARTERS = {CF_THREE_QUARTERS}: the bank rows hold at most one")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "spice"))
    args = parser.parse_args()
    out = Path(args.out)
    (out / "mdac1_array.spice").write_text(array("mdac1_array", "Stage-1 capacitor array, trim bank and switches", STAGE1, 5, CF_THREE_QUARTERS, "p1e", True))
    (out / "mdac_array.spice").write_text(array("mdac_array", "Stage 2-6 capacitor array and switches", BACKEND, 0, 0, "pse", False))


if __name__ == "__main__":
    main()
