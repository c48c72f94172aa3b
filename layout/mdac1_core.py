#!/usr/bin/env python3
# ==============================================================================
# mdac1_core.py    Draws the stage-1 MDAC as one cell
# ==============================================================================
"""Draw mdac1_core from the SG13G2 PCells and write build/gds/mdac1_core.gds."""

import os
import sys

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [TECH + "/python", TECH + "/python/pycell4klayout-api/source/python"]

import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Sizes and nets as in spice/ota1.spice, spice/bootstrap.spice,
# spice/mdac1_array.spice and spice/mdac1_core.spice. w is the total width in
# um, fingers the number the layout draws, so that a finger lies on the 5 nm
# grid (a width off it is rounded, within LVS's 1 %). Nets are the
# schematic's, shortened.
# A capacitor lists its top and bottom plates, a resistor its two ends.
# topn has its drain and source swapped, so that both top-plate switches turn
# their summing-node strip towards the reset bootstrap between them.

DEVICES = """
# name       type  w       l      fingers  drain    gate     source   body
# ota1, bias
mb0          p     8       1      1        ib       ib       vdd      vdd
mb1          p     8       1      1        vbnc     ib       vdd      vdd
mb2          n     16      1      4        vbnc     vbnc     nb       vss
mb3          n     1.5     1      1        nb       vbnc     vss      vss
# ota1, first stage
mt           p     96      1      16       tail     ib       vdd      vdd
mip          p     32      0.5    4        dp       sumn     tail     tail
min          p     32      0.5    4        dn       sump     tail     tail
mcp          p     48      0.3    8        o1p      vss      dp       vdd
mcn          p     48      0.3    8        o1n      vss      dn       vdd
mncp         n     96      1      16       o1p      vbnc     sp       vss
mncn         n     96      1      16       o1n      vbnc     sn       vss
mspa         n     4.375   0.8    5        sp       o1p      vss      vss
mspb         n     4.375   0.8    5        sp       o1n      vss      vss
msna         n     4.375   0.8    5        sn       o1p      vss      vss
msnb         n     4.375   0.8    5        sn       o1n      vss      vss
# ota1, second stage and compensation
m5p          n     42      0.8    14       outp     o1p      vss      vss
m5n          n     42      0.8    14       outn     o1n      vss      vss
m6p          p     192     1      16       outp     ib       vdd      vdd
m6n          p     192     1      16       outn     ib       vdd      vdd
m7p          p     33      0.5    6        outp     cmc      vdd      vdd
m7n          p     33      0.5    6        outn     cmc      vdd      vdd
rzp          rppd  0.5     0.5    1        sp       zp
rzn          rppd  0.5     0.5    1        sn       zn
ccp          cap   14      14     1        zp       outp
ccn          cap   14      14     1        zn       outn
# ota1, reset from the end of the amplify phase on a boosted gate
mrs          n     10      0.13   2        o1p      reset    o1n      vss
mro          n     10      0.13   2        outp     reset    outn     vss
# ota1, refresh reference and common-mode feedback
mr5a         n     1.31    0.8    1        vcr      o1p      vss      vss
mr5b         n     1.31    0.8    1        vcr      o1n      vss      vss
mr6          p     12.75   1      3        vcr      ib       vdd      vdd
mr7          p     2.06    0.5    1        vcr      vcr      vdd      vdd
cmp          cap   6.2     6.2    1        cms      outp
cmn          cap   6.2     6.2    1        cms      outn
crp          cap   6.2     6.2    1        rbp      rap
crn          cap   6.2     6.2    1        rbn      ran
crp2         cap   6.2     6.2    1        rdp      rcp
crn2         cap   6.2     6.2    1        rdn      rcn
sapn         n     0.5     0.13   1        rap      p1       vcm      vss
sapp         p     1       0.13   1        rap      p1b      vcm      vdd
sann         n     0.5     0.13   1        ran      p1       vcm      vss
sanp         p     1       0.13   1        ran      p1b      vcm      vdd
sbpn         n     0.5     0.13   1        rbp      p1       vcr      vss
sbpp         p     1       0.13   1        rbp      p1b      vcr      vdd
sbnn         n     0.5     0.13   1        rbn      p1       vcr      vss
sbnp         p     1       0.13   1        rbn      p1b      vcr      vdd
sopn         n     0.5     0.13   1        rap      p2       outp     vss
sopp         p     1       0.13   1        rap      p2b      outp     vdd
sonn         n     0.5     0.13   1        ran      p2       outn     vss
sonp         p     1       0.13   1        ran      p2b      outn     vdd
scpn         n     0.5     0.13   1        rbp      p2       cms      vss
scpp         p     1       0.13   1        rbp      p2b      cms      vdd
scnn         n     0.5     0.13   1        rbn      p2       cms      vss
scnp         p     1       0.13   1        rbn      p2b      cms      vdd
scp2n        n     0.5     0.13   1        rcp      p2       vcm      vss
scp2p        p     1       0.13   1        rcp      p2b      vcm      vdd
scn2n        n     0.5     0.13   1        rcn      p2       vcm      vss
scn2p        p     1       0.13   1        rcn      p2b      vcm      vdd
sdp2n        n     0.5     0.13   1        rdp      p2       vcr      vss
sdp2p        p     1       0.13   1        rdp      p2b      vcr      vdd
sdn2n        n     0.5     0.13   1        rdn      p2       vcr      vss
sdn2p        p     1       0.13   1        rdn      p2b      vcr      vdd
sop2n        n     0.5     0.13   1        rcp      p1       outp     vss
sop2p        p     1       0.13   1        rcp      p1b      outp     vdd
son2n        n     0.5     0.13   1        rcn      p1       outn     vss
son2p        p     1       0.13   1        rcn      p1b      outn     vdd
ssp2n        n     0.5     0.13   1        rdp      p1       cms      vss
ssp2p        p     1       0.13   1        rdp      p1b      cms      vdd
ssn2n        n     0.5     0.13   1        rdn      p1       cms      vss
ssn2p        p     1       0.13   1        rdn      p1b      cms      vdd
# array switches, side p
lbp          n     12      0.13   3        sap      gp       sbp      vss
lfp          n     12      0.13   3        sap      gp       sfp      vss
ahip         p     12      0.13   3        sap      ynb      vrefp    vdd
alop         n     6       0.13   2        sap      xn       vrefn    vss
bhip         p     12      0.13   3        sbp      xpb      vrefp    vdd
blop         n     6       0.13   2        sbp      yp       vrefn    vss
topp         n     4       0.13   1        sump     p1e      vcmi     vss
tgp0n        n     2       0.13   1        tp0      trim0    sap      vss
tgp0p        p     4       0.13   1        tp0      trimb0   sap      vdd
tgp1n        n     2       0.13   1        tp1      trim1    sap      vss
tgp1p        p     4       0.13   1        tp1      trimb1   sap      vdd
tgp2n        n     2       0.13   1        tp2      trim2    sap      vss
tgp2p        p     4       0.13   1        tp2      trimb2   sap      vdd
tgp3n        n     4       0.13   1        tp3      trim3    sap      vss
tgp3p        p     8       0.13   2        tp3      trimb3   sap      vdd
tgp4n        n     4       0.13   1        tp4      trim4    sap      vss
tgp4p        p     8       0.13   2        tp4      trimb4   sap      vdd
top0p        n     1       0.13   1        tp0      trimb0   vrefn    vss
top1p        n     1       0.13   1        tp1      trimb1   vrefn    vss
top2p        n     1       0.13   1        tp2      trimb2   vrefn    vss
top3p        n     1       0.13   1        tp3      trimb3   vrefn    vss
top4p        n     1       0.13   1        tp4      trimb4   vrefn    vss
# array switches, side n
lbn          n     12      0.13   3        san      gn       sbn      vss
lfn          n     12      0.13   3        san      gn       sfn      vss
ahin         p     12      0.13   3        san      ypb      vrefp    vdd
alon         n     6       0.13   2        san      xp       vrefn    vss
bhin         p     12      0.13   3        sbn      xnb      vrefp    vdd
blon         n     6       0.13   2        sbn      yn       vrefn    vss
topn         n     4       0.13   1        vcmi     p1e      sumn     vss
tgn0n        n     2       0.13   1        tn0      trim0    san      vss
tgn0p        p     4       0.13   1        tn0      trimb0   san      vdd
tgn1n        n     2       0.13   1        tn1      trim1    san      vss
tgn1p        p     4       0.13   1        tn1      trimb1   san      vdd
tgn2n        n     2       0.13   1        tn2      trim2    san      vss
tgn2p        p     4       0.13   1        tn2      trimb2   san      vdd
tgn3n        n     4       0.13   1        tn3      trim3    san      vss
tgn3p        p     8       0.13   2        tn3      trimb3   san      vdd
tgn4n        n     4       0.13   1        tn4      trim4    san      vss
tgn4p        p     8       0.13   2        tn4      trimb4   san      vdd
top0n        n     1       0.13   1        tn0      trimb0   vrefn    vss
top1n        n     1       0.13   1        tn1      trimb1   vrefn    vss
top2n        n     1       0.13   1        tn2      trimb2   vrefn    vss
top3n        n     1       0.13   1        tn3      trimb3   vrefn    vss
top4n        n     1       0.13   1        tn4      trimb4   vrefn    vss
"""

# Bootstrapped switches: one row each, instance name, its terminals, and the
# sizes that differ between the input and feedback switches.
BOOTSTRAPS = """
# name   in      out    gate   ck    ckb   switch  fingers  boost
binp     vinp    sap    gp     p1    p1b   16      4        22
binn     vinn    san    gn     p1    p1b   16      4        22
bfbp     loopp   sfp    gfp    p2    p2b   12      4        12
bfbn     loopn   sfn    gfn    p2    p2b   12      4        12
breset   vcmi    vcmi   reset  p2b   p2    0.5     1        14
"""

BOOTSTRAP = """
# name       type  w       l      fingers  drain    gate     source   body
charge       p     4       0.13   1        top      gate     vdd      top
bottom       n     4       0.13   1        bottom   ckb      vss      vss
cascode      n     2       0.13   1        gate     vdd      middle   vss
down         n     2       0.13   1        middle   ckb      vss      vss
hold         p     1       0.13   1        control  ck       vdd      vdd
top          p     6       0.13   2        gate     control  top      top
start        n     1       0.13   1        control  ck       bottom   vss
follow       n     1       0.13   1        control  gate     bottom   vss
input        n     6       0.13   2        bottom   gate     in       vss
switch       n     {switch} 0.13  {fingers} in      gate     out      vss
boost        cap   {boost} {boost} 1       top      bottom
"""

# Logic gates of the decoder and DAC drive, with their nets in and out
GATES = """
# name       gate   wn     wp     inputs                output
normal       nor2   0.3    1.2    test1 test0           normal
hikeep       nand2  0.6    0.6    hi normal             hikeepb
hiforce      nand2  0.6    0.6    test1 test0           hiforceb
hi           nand2  0.6    0.6    hikeepb hiforceb      dh
test1b       inv    0.3    0.6    test1                 test1b
lokeep       nand2  0.6    0.6    lo normal             lokeepb
loforce      nand2  0.6    0.6    test1b test0          loforceb
lo           nand2  0.6    0.6    lokeepb loforceb      dl
rdyb         inv    0.3    0.6    rdy                   rdyb
rdy          nand2  0.6    0.6    rdyb normal           ready
posb         nand2  0.6    0.6    ready dh              posb
pos          inv    0.3    0.6    posb                  pos
negb         nand2  0.6    0.6    ready dl              negb
neg          inv    0.3    0.6    negb                  neg
xpb          nand2  1      1      p2 pos                xpb
xp           inv    1      2      xpb                   xp
xnb          nand2  1      1      p2 neg                xnb
xn           inv    1      2      xnb                   xn
ypb          nand2  1      1      p2 posb               ypb
yp           inv    1      2      ypb                   yp
ynb          nand2  1      1      p2 negb               ynb
yn           inv    1      2      ynb                   yn
invt0        inv    0.3    0.6    trim0                 trimb0
invt1        inv    0.3    0.6    trim1                 trimb1
invt2        inv    0.3    0.6    trim2                 trimb2
invt3        inv    0.3    0.6    trim3                 trimb3
invt4        inv    0.3    0.6    trim4                 trimb4
"""


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Counts of one side, as in spice/mdac1_array.spice
CS_A      = 89                 # Cs half A units
CS_B      = 90                 # Cs half B units
CF        = 187                # Cf units
BANK_BITS = 5                  # pairs per bit: 1, 2, 4, 8, 16
FRACTION  = 1                  # three-quarter unit of Cf, CF_THREE_QUARTERS of tools/mdac_arrays.py

UNIT      = 1.15               # MIM side, um
PLATE     = 2.35               # Metal5 bottom plate drawn by the PCell
PAD       = 1.64               # TopMetal1 over every unit
PITCH     = 3.60               # unit pitch along a row
COLUMNS   = 22                 # active columns of one side, 11 dominoes
MAIN_ROWS = 9                  # main rows above and again below the bank rows
BANK_ROWS = 3
GAP       = 0.30               # plate edge to the first track's clearance
TRACK     = 0.41               # Metal2 track pitch in a channel
WIDE      = 0.85               # pitch of the summing node's lines and tracks and their guards
OUTER     = 8.4                # channel between bank and main rows, past the extractor's reach
INNER     = 0.93               # gap between bank rows, TopMetal1 pads 1.64 apart
APRON     = 1.00               # outer bank plates grown into their channels
MAIN      = 3.40               # channel between main rows, Cs and Cf tracks 1.5 um apart

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0),
    "tm2": (134, 0),
}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
          "tm1": (126, 25), "tm2": (134, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS   = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "tv1", "tm1": "tv2"}
VIA_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "tv1": 0.42, "tv2": 0.90}
ENCLOSE_BELOW = {"via1": 0.05, "via2": 0.05, "via3": 0.05, "via4": 0.05, "tv1": 0.10, "tv2": 0.50}
ENCLOSE_ABOVE = {"via1": 0.05, "via2": 0.05, "via3": 0.05, "via4": 0.05, "tv1": 0.42, "tv2": 0.50}
ENCLOSE_SIDE  = {"m1": 0.01, "m2": 0.005, "m3": 0.005, "m4": 0.005, "m5": 0.005, "tm1": 0.5, "tm2": 0.5}


class Drawing:
    """The top cell, its layers and the PCell variants placed so far."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.text = {key: self.layout.layer(*pair) for key, pair in LABELS.items()}
        self.library = db.Library.library_by_name("SG13_dev")
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layer[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.text[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pcell(self, name, x, y, **parameters):
        """One instance of a PCell variant, each variant made once."""
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), parameters)
        self.top.insert(db.CellInstArray(self.variants[key], db.Trans(nm(x), nm(y))))

    def via(self, x, y, lower, upper=None, along=None):
        """Vias from metal lower up to metal upper at (x, y), with their landings.

        along names the direction ('h' or 'v') of the wire that meets a landing on
        a metal, which then needs only the least enclosure; others get a square
        landing that meets the area rule by itself.
        """
        upper = upper or METALS[METALS.index(lower) + 1]
        along = along or {}
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            cut = VIAS[METALS[level]]
            half = VIA_SIZE[cut] / 2
            self.box(cut, x - half, y - half, x + half, y + half)
        for level in range(first, last + 1):
            metal = METALS[level]
            cuts = ([(VIAS[metal], ENCLOSE_BELOW)] if level < last else [])
            cuts += ([(VIAS[METALS[level - 1]], ENCLOSE_ABOVE)] if level > first else [])
            half = max(VIA_SIZE[cut] / 2 for cut, _ in cuts)
            over = max(table[cut] for cut, table in cuts)
            side = over if any(cut in ('tv1', 'tv2') for cut, _ in cuts) else ENCLOSE_SIDE[metal]
            if along.get(metal) == "h":
                self.box(metal, x - half - over, y - half - side, x + half + over, y + half + side)
            elif along.get(metal) == "v":
                self.box(metal, x - half - side, y - half - over, x + half + side, y + half + over)
            else:
                reach = max(half + over, minimum_half(metal))
                self.box(metal, x - reach, y - reach, x + reach, y + reach)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def nm(value):
    return int(round(value * 1000))


def snap(value):
    """The nearest point of the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def minimum_half(layer):
    """Half the side of the least square landing that meets the area rules."""
    return {"m1": 0.155, "m2": 0.195, "m3": 0.195, "m4": 0.195, "m5": 0.195, "tm1": 0.82, "tm2": 1.0}[layer]


# ------------------------------------------------------------------------------
# Array plan
# ------------------------------------------------------------------------------
# A slot holds one unit as (top net, bottom net, stub), where the stub says which
# channel its bottom plate is wired into ("down", "up", or "" for a dummy). Nets
# are written for side p and renamed for side n. Every two columns form a
# domino whose top plates share one TopMetal1 shape. Both halves of the array are
# point-symmetric about the middle of the bank rows.

def deficit_order(counts, total):
    """Spread the keys of counts over total places, largest deficit first."""
    placed = {key: 0 for key in counts}
    order = []
    for index in range(total):
        key = max(counts, key=lambda k: (counts[k] * (index + 1) / total - placed[k], counts[k]))
        placed[key] += 1
        order.append(key)
    return order


def plan_main():
    """Main rows: 2 * MAIN_ROWS rows of COLUMNS units, Cs and Cf interleaved."""
    rows = 2 * MAIN_ROWS
    dominoes = COLUMNS // 2
    spare = rows * COLUMNS - (CS_A + CS_B + CF)
    dummies = {(r, d) for r in (0, 2, 4) for d in (0, dominoes - 1)} | {(6, 0)}
    dummies |= {(rows - 1 - r, dominoes - 1 - d) for r, d in dummies}
    odd = (MAIN_ROWS - 1, dominoes // 2)
    counts = {"a": CS_A, "b": CS_B, "f": CF}
    singles = [kind for kind, count in counts.items() if count % 2] or ["dummy", "dummy"]
    assert len(singles) == 2, "the odd units of two kinds share one domino"
    assert spare == 2 * len(dummies) + 2 + singles.count("dummy"), "dummy dominoes must fill the spare slots"
    grid = [[None] * COLUMNS for _ in range(rows)]
    for r, d in dummies | {odd}:
        grid[r][2 * d] = grid[r][2 * d + 1] = "dummy"
    mirror = (rows - 1 - odd[0], dominoes - 1 - odd[1])
    grid[mirror[0]][2 * mirror[1]], grid[mirror[0]][2 * mirror[1] + 1] = singles
    upper = [(r, c) for r in range(MAIN_ROWS) for c in range(COLUMNS) if grid[r][c] is None]
    order = deficit_order({kind: count // 2 for kind, count in counts.items()}, len(upper))
    for (r, c), kind in zip(upper, order):
        grid[r][c] = grid[rows - 1 - r][COLUMNS - 1 - c] = kind
    return grid


def plan_bank():
    """Bank rows: one domino per pair, bit 0 in the middle, and beside it the
    three-quarter unit of Cf or, without one, two dummy dominoes."""
    dominoes = COLUMNS // 2
    centre = (BANK_ROWS // 2, dominoes // 2)
    assert FRACTION in (0, 1), "the bank rows hold at most one three-quarter unit of Cf beside bit 0"
    fraction = [(centre[0], centre[1] - 1), (centre[0], centre[1] + 1)]
    slots = [(b, d) for b in range(BANK_ROWS) for d in range(dominoes)]
    upper = [s for s in slots if s < centre and s not in fraction]
    counts = {bit: 2 ** bit // 2 for bit in range(1, BANK_BITS)}
    assert 2 * len(upper) == 2 ** BANK_BITS - 2, "bank rows must hold every pair"
    grid = {centre: ("pair", 0)}
    for slot, bit in zip(upper, deficit_order(counts, len(upper))):
        grid[slot] = grid[(BANK_ROWS - 1 - slot[0], dominoes - 1 - slot[1])] = ("pair", bit)
    for index, slot in enumerate(fraction):
        grid[slot] = ("fraction" if FRACTION else "dummy", index)
    return grid


def unit_nets(kind):
    """Top net, bottom net and stub of a main-row unit."""
    if kind == "dummy":
        return ("vss", "vss", "")
    return ("sum", "s" + kind, "up" if kind == "f" else "down")


def domino_nets(entry, number, d):
    """The two units of a bank domino, left to right.

    Bit plates (a) and summing-node plates (b) alternate in pairs along every
    bank row, a b b a a b, and the rows repeat each other, so a plate faces
    only plates of its own kind across every gap and needs no shield. A bit
    plate is wired up its column to the channel above the bank rows, a summing
    plate down its column to the channel below them. The three-quarter unit of
    Cf keeps that order, with its sf plates on the bit columns, one unit to
    the summing node and three to sf under top plates joined below bit 0.
    """
    kind, index = entry
    if kind == "pair":
        middle = f"m{index}_{number}"
        units = [(middle, f"t{index}", "up"), (middle, "sum", "down")]
    elif kind == "dummy":
        units = [("vss", "vss", "")] * 2
    elif index == 0:
        units = [("q1", "sf", "up"), ("q1", "sum", "down")]
    else:
        units = [("q1", "sf", "up"), ("q1", "sf", "down")]
    return units[::-1] if d % 2 else units


def plan_rows():
    """Rows from top to bottom as (kind, units).

    The first main row below the bank rows wires its Cf plates down too, since
    the bank's column lines fill the channel above it.
    """
    main, bank = plan_main(), plan_bank()
    rows = [("ring", [("vss", "vss", "")] * COLUMNS)]
    for r in range(MAIN_ROWS):
        rows.append(("main", [unit_nets(kind) for kind in main[r]]))
    counters = {}
    for b in range(BANK_ROWS):
        units = []
        for d in range(COLUMNS // 2):
            entry = bank[(b, d)]
            counters[entry] = counters.get(entry, 0) + 1
            units += domino_nets(entry, counters[entry] - 1, d)
        rows.append(("bank", units))
    for r in range(MAIN_ROWS, 2 * MAIN_ROWS):
        units = [unit_nets(kind) for kind in main[r]]
        if r == MAIN_ROWS:
            units = [(top, bottom, "down" if stub else stub) for top, bottom, stub in units]
        rows.append(("main", units))
    rows.append(("ring", [("vss", "vss", "")] * COLUMNS))
    return rows


TRACK_ORDER = ["sf", "sa", "sb", "t4", "t3", "t2", "t1", "t0", "sum"]


def plan_channels(rows):
    """Each channel below a row but the last as (tracks, height, kind, split).

    Tracks are listed top to bottom; the first split of them sit at the top of
    the channel and the rest at its bottom. A main channel carries the Cs tracks
    of the row above it and, apart at its bottom, the Cf track of the row below.
    It has no shield, which would load the summing node and Cf's bottom plates.
    The bank rows lie close together and carry no tracks between them; their
    column lines end in the tall channels above and below them, where the
    tracks sit under a Metal4 shield between vss guards, far from the bank plates.
    """
    channels = []
    bank_units = [u for kind, units in rows if kind == "bank" for u in units]
    for above, below in zip(rows, rows[1:]):
        upper = sorted({u[1] for u in above[1] if u[2] == "down"}, key=TRACK_ORDER.index)
        lower = sorted({u[1] for u in below[1] if u[2] == "up"}, key=TRACK_ORDER.index)
        if above[0] == below[0] == "bank":
            channels.append(([], INNER, "inner", 0))
        elif below[0] == "bank":
            bits = sorted({u[1] for u in bank_units if u[2] == "up"} - {"sf"}, key=TRACK_ORDER.index)
            feedback = ["sf"] if any(u[1:] == ("sf", "up") for u in bank_units) else []
            tracks = upper + ["vss"] + bits + feedback + ["vss"]
            channels.append((tracks, OUTER, "over", len(tracks)))
        elif above[0] == "bank":
            tracks = ["vss", "sum", "vss", "sf", "vss"] if FRACTION else ["vss", "sum", "vss"]
            channels.append((tracks, OUTER, "under", 0))
        else:
            upper = [name for name in upper if name not in lower]
            channels.append((upper + lower, MAIN, "main", len(upper)))
    return channels


# ------------------------------------------------------------------------------
# Array drawing
# ------------------------------------------------------------------------------
HALF_PLATE = PLATE / 2
HALF_PAD   = PAD / 2
STRIP      = 0.30              # Metal5 strip inside a domino, on its own top net
LANDING    = 0.62              # TopVia1 landing on that strip
BUS        = 1.80              # vss buses around the array, Metal5 and TopMetal1
SPINE      = 0.60              # Metal3 spine pitch beside the array
CENTRE     = 5.00              # from the Metal5 bus to the axis between the halves


class Half:
    """One side of the array, drawn in its own frame and mirrored for side n.

    The frame has x along the rows, towards the other half, and y upward. Unit
    column c has its centre at x = c * PITCH; the ring columns are -1 and COLUMNS.
    """

    def __init__(self, drawing, side, axis, bottom):
        self.drawing, self.side, self.axis, self.bottom = drawing, side, axis, bottom
        self.rows = plan_rows()
        self.channels = plan_channels(self.rows)
        heights = [PLATE + channel[1] for channel in self.channels] + [PLATE]
        self.centres = []
        y = bottom + sum(heights) - HALF_PLATE
        for height in heights:
            self.centres.append(y)
            y -= height
        self.left = -PITCH - HALF_PLATE - BUS            # outer edge of the vss bus
        self.right = COLUMNS * PITCH + HALF_PLATE + BUS
        self.top = self.centres[0] + HALF_PLATE + BUS
        self.spines = {}

    def x(self, u):
        offset = self.right + CENTRE
        return self.axis - offset + u if self.side == "p" else self.axis + offset - u

    def net(self, name):
        """The schematic's name of a net of this side."""
        if name == "vss":
            return name
        if name[0] == "t":
            return "t" + self.side + name[1:]
        return name + self.side

    def box(self, layer, u1, y1, u2, y2):
        self.drawing.box(layer, self.x(u1), y1, self.x(u2), y2)

    def via(self, u, y, lower, upper=None, along=None):
        self.drawing.via(self.x(u), y, lower, upper, along)

    def draw(self):
        self.draw_units()
        self.draw_fraction_tie()
        self.draw_shields()
        self.draw_channels()
        self.draw_buses()
        self.draw_spines()

    # units, top plates and strips
    def draw_units(self):
        last = len(self.rows) - 1
        for r, (kind, units) in enumerate(self.rows):
            y = self.centres[r]
            ring = [(-1, ("vss", "vss", "")), (COLUMNS, ("vss", "vss", ""))]
            for c, unit in list(enumerate(units)) + ring:
                self.drawing.pcell("cmim", self.x(c * PITCH) - UNIT / 2, y - UNIT / 2, w="1.15u", l="1.15u")
                vertical = 1 if r == 0 else -1 if r == last else 0
                if c in (-1, COLUMNS) or vertical:
                    self.draw_ring_unit(c, y, vertical)
            if kind == "ring":
                continue
            self.draw_apron(r)
            for d in range(COLUMNS // 2):
                left, right = units[2 * d], units[2 * d + 1]
                assert left[0] == right[0], "a domino joins top plates of one net"
                middle = (2 * d + 0.5) * PITCH
                self.box("tm1", 2 * d * PITCH - HALF_PAD, y - HALF_PAD, (2 * d + 1) * PITCH + HALF_PAD, y + HALF_PAD)
                reach = HALF_PLATE + GAP + 0.3 if left[0] == "vss" and kind == "main" else HALF_PLATE
                self.box("m5", middle - STRIP / 2, y - reach, middle + STRIP / 2, y + reach)
                self.box("m5", middle - LANDING / 2, y - LANDING / 2, middle + LANDING / 2, y + LANDING / 2)
                self.via(middle, y, "m5", "tm1")
                if left[0] == "sum":
                    self.via(middle, y, "tm1", "tm2")
                if left[1] == "vss":
                    self.box("m5", 2 * d * PITCH, y - 0.5, (2 * d + 1) * PITCH, y + 0.5)
                    if kind == "main":
                        self.draw_dummy_tie(r, d, y, reach)
            if kind == "main":
                first = min(c for c, u in enumerate(units) if u[0] == "sum") * PITCH
                self.box("tm2", first - 1.0, y - 1.0, self.right + 2.5, y + 1.0)

    def draw_fraction_tie(self):
        """Join the top plates of the three-quarter unit's two dominoes.

        They lie either side of bit 0, so a Metal2 line runs under bit 0 from
        one middle strip to the other, below the bank's Metal3 column lines.
        """
        strips = [((2 * d + 0.5) * PITCH, self.centres[r] - 0.7)
                  for r, (kind, units) in enumerate(self.rows) if kind == "bank"
                  for d in range(COLUMNS // 2) if units[2 * d][0] == "q1"]
        if not strips:
            return
        for u, y in strips:
            self.via(u, y, "m2", "m5", {"m5": "v"})
        (u1, y1), (u2, _) = min(strips), max(strips)
        self.box("m2", u1, y1 - 0.1, u2, y1 + 0.1)

    def draw_dummy_tie(self, r, d, y, reach):
        """Join a dummy domino to vss, which would otherwise float beside the summing node.

        A domino at the end of a row joins the ring unit beside it on
        TopMetal1, and one inside a row lands on the Metal4 shield of the
        channel below, or above for the first row below the bank. A dummy in
        the bank rows lands on a vss line of its column instead.
        """
        if d == 0:
            self.box("tm1", -PITCH + HALF_PAD, y - HALF_PAD, HALF_PAD, y + HALF_PAD)
        elif d == COLUMNS // 2 - 1:
            self.box("tm1", (COLUMNS - 1) * PITCH - HALF_PAD, y - HALF_PAD, COLUMNS * PITCH - HALF_PAD, y + HALF_PAD)
        elif self.channels[r][2] in ("over", "under"):
            self.via((2 * d + 0.5) * PITCH, y - reach + 0.2, "m4", "m5")
        else:
            assert self.channels[r - 1][2] in ("over", "under"), "a dummy inside a row needs a shield beside it"
            self.via((2 * d + 0.5) * PITCH, y + reach - 0.2, "m4", "m5")

    def draw_apron(self, r):
        """Bottom plates of the outer bank rows, grown away from the bank.

        The middle nodes' pads would otherwise fringe onto the open channel and
        the substrate beyond it; grown plates take that fringe on the pair's own
        plates instead.
        """
        bank = [i for i, row in enumerate(self.rows) if row[0] == "bank"]
        if r not in (bank[0], bank[-1]):
            return
        sign = 1 if r == bank[0] else -1
        y = self.centres[r] + sign * HALF_PLATE
        for c in range(COLUMNS):
            u = c * PITCH
            self.box("m5", u - HALF_PLATE, y - sign * 0.1, u + HALF_PLATE, y + sign * APRON)
            if c % 2 == 0:
                middle = u + PITCH / 2
                self.box("m5", middle - STRIP / 2, y - sign * 0.1, middle + STRIP / 2, y + sign * APRON)

    def draw_ring_unit(self, c, y, vertical):
        """A dummy unit of the ring, both plates on the vss buses beside it."""
        u = c * PITCH
        sideways = -1 if c < 0 else 1 if c == COLUMNS else 0
        reach = HALF_PLATE + BUS
        x1, x2 = (u - sideways * HALF_PAD, u + sideways * reach) if sideways else (u - HALF_PAD, u + HALF_PAD)
        y1, y2 = (y - vertical * HALF_PAD, y + vertical * reach) if vertical else (y - HALF_PAD, y + HALF_PAD)
        self.box("tm1", x1, y1, x2, y2)
        if sideways:
            self.box("m5", u + sideways * HALF_PLATE, y - 0.5, u + sideways * reach, y + 0.5)
        if vertical:
            self.box("m5", u - 0.5, y + vertical * HALF_PLATE, u + 0.5, y + vertical * reach)

    # Metal4 shields over the tracks of the channels beside the bank rows
    def draw_shields(self):
        for r, (tracks, height, kind, split) in enumerate(self.channels):
            if kind not in ("over", "under"):
                continue
            levels = [y for _, y in self.track_levels(r)]
            top, bottom = max(levels) + 0.4, min(levels) - 0.4
            self.box("m4", self.left + 0.01, bottom, self.right - 0.01, top)
            for u in (self.left + 0.6, self.right - 0.6):
                self.via(u, (top + bottom) / 2, "m4", "m5")

    def track_levels(self, r):
        """The y of every track of channel r, top to bottom."""
        tracks, height, kind, split = self.channels[r]
        top = self.centres[r] - HALF_PLATE - GAP - 0.3
        bottom = self.centres[r + 1] + HALF_PLATE + GAP + 0.3
        pitch = WIDE if kind == "under" else TRACK
        return ([(name, top - 0.1 - pitch * i) for i, name in enumerate(tracks[:split])]
                + [(name, bottom + 0.1 + pitch * (len(tracks) - 1 - i)) for i, name in enumerate(tracks) if i >= split])

    # channels: stubs from the main plates and the Metal2 tracks
    def draw_channels(self):
        self.ends = {}
        for r in range(len(self.channels)):
            levels = self.track_levels(r)
            level = {name: y for name, y in levels if name != "vss"}
            for row, edge, stub in ((r, -1, "down"), (r + 1, 1, "up")):
                if self.rows[row][0] != "main":
                    continue
                for c, unit in enumerate(self.rows[row][1]):
                    if unit[2] != stub:
                        continue
                    u, plate = c * PITCH, self.centres[row] + edge * (HALF_PLATE - 0.25)
                    self.via(u, plate, "m3", "m5", {"m3": "v"})
                    self.box("m3", u - 0.1, plate, u + 0.1, level[unit[1]])
                    self.via(u, level[unit[1]], "m2", "m3", {"m2": "h", "m3": "v"})
                    self.ends.setdefault((r, unit[1]), []).append(u)
            self.levels = getattr(self, "levels", {})
            self.levels[r] = level
        if "bank" in [row[0] for row in self.rows]:
            self.draw_bank()
        for (r, name), places in self.ends.items():
            y = self.levels[r][name]
            self.spines.setdefault(name, []).append(y)
            if name == "sum":
                self.box("m2", min(places) - 0.3, y - 0.1, self.right + 1.5, y + 0.1)
            else:
                self.box("m2", self.spine_u(name) - 0.3, y - 0.1, max(places) + 0.3, y + 0.1)
        for r in range(len(self.channels)):
            for name, y in self.track_levels(r):
                if name == "vss":
                    self.box("m2", self.left + 0.3, y - 0.1, self.right - 0.3, y + 0.1)
                    for u in (self.left + 0.6, self.right - 0.6):
                        self.via(u, y, "m2", "m4", {"m2": "h"})

    # bank rows: every column wired by Metal3 lines under plates of its own kind
    def draw_bank(self):
        bank = [r for r, row in enumerate(self.rows) if row[0] == "bank"]
        over, under = bank[0] - 1, bank[-1]
        for c in range(COLUMNS):
            units = [(r, self.rows[r][1][c]) for r in bank]
            for direction, channel in (("up", over), ("down", under)):
                nets = []
                for r, unit in units:
                    if unit[2] == direction and unit[1] not in nets:
                        nets.append(unit[1])
                if not nets:
                    continue
                lines = ["vss"] + [x for name in nets for x in (name, "vss")] if direction == "down" else ["vss"] + nets + ["vss"]
                pitch = WIDE if lines == ["vss", "sum", "vss"] else TRACK
                first = c * PITCH - pitch * (len(lines) - 1) / 2
                target = self.levels[channel]
                edge = self.centres[bank[0]] + HALF_PLATE if direction == "up" else self.centres[bank[-1]] - HALF_PLATE
                for i, name in enumerate(lines):
                    u = first + pitch * i
                    rows = [r for r, unit in units if unit[1] == name and unit[2] == direction]
                    if name == "vss":
                        for r, unit in units:
                            if unit == ("vss", "vss", "") and i == 0:
                                self.via(u, self.centres[r], "m4", "m5", {"m4": "v"})
                        far = [y for n, y in self.track_levels(channel) if n == "vss"]
                        end = max(far) if direction == "up" else min(far)
                        start = self.centres[bank[-1]] - HALF_PLATE + 0.3 if direction == "up" else self.centres[bank[0]] + HALF_PLATE - 0.3
                        self.box("m3", u - 0.1, start, u + 0.1, end)
                        self.via(u, end, "m2", "m3", {"m2": "h", "m3": "v"})
                        self.box("m4", u - 0.1, start, u + 0.1, edge + (0.3 if direction == "up" else -0.3))
                        for r in bank:
                            self.via(u, self.centres[r] + 0.9, "m3", "m4", {"m3": "v", "m4": "v"})
                        continue
                    far = min(self.centres[r] for r in rows) if direction == "up" else max(self.centres[r] for r in rows)
                    self.box("m3", u - 0.1, far, u + 0.1, target[name])
                    self.via(u, target[name], "m2", "m3", {"m2": "h", "m3": "v"})
                    self.ends.setdefault((channel, name), []).append(u)
                    for r in rows:
                        self.via(u, self.centres[r], "m3", "m5", {"m3": "v", "m4": "v"})
                        self.box("m4", u - 0.1, self.centres[r] - 0.36, u + 0.1, self.centres[r] + 0.36)


    def spine_u(self, name):
        order = ["sf", "sa", "sb", "t4", "t3", "t2", "t1", "t0"]
        return self.left - 1.0 - SPINE * order.index(name)

    # vss buses on Metal5 and TopMetal1 around the array
    def draw_buses(self):
        bottom = self.centres[-1] - HALF_PLATE - BUS
        for layer in ("m5", "tm1"):
            self.box(layer, self.left, bottom, self.left + BUS, self.top)
            self.box(layer, self.right - BUS, bottom, self.right, self.top)
            self.box(layer, self.left, self.top - BUS, self.right, self.top)
            self.box(layer, self.left, bottom, self.right, bottom + BUS)
        for u in (self.left + BUS / 2, self.right - BUS / 2):
            for y in range(int(bottom) + 2, int(self.top) - 1, 4):
                self.via(u, y, "m5", "tm1")

    # spines: Metal3 lines beside the array that gather the tracks of a net
    def draw_spines(self):
        bottom = self.centres[-1] - HALF_PLATE - BUS - 2.0
        for name, levels in self.spines.items():
            u = self.right + 1.5 if name == "sum" else self.spine_u(name)
            self.box("m3", u - 0.15, bottom, u + 0.15, max(levels) + 0.2)
            for y in levels:
                self.via(u, y, "m2", "m3", {"m2": "h", "m3": "v"})
        mains = [self.centres[r] for r, row in enumerate(self.rows) if row[0] == "main"]
        joint = bottom - 1.0
        self.box("tm2", self.right + 0.5, joint - 1.0, self.right + 2.5, max(mains) + 1.0)
        self.box("m3", self.right + 1.35, joint, self.right + 1.65, bottom)
        self.via(self.right + 1.5, joint, "m3", "tm2", {"m3": "v"})
        self.bottom_edge = joint - 0.5
        self.spine_bottom = bottom


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# Every row holds devices of one type side by side, their sources and drains
# on Metal1 strips that run down into the channel below the row and their gates
# on poly bars that run up into the channel above it. A channel holds one
# Metal2 track per net and row (tracks of nets that do not overlap share a
# level), and Metal3 risers at distinct places join a net's tracks across
# channels. Magic merges vias of two nets that lie 0.22 um apart or closer,
# so tracks and risers keep theirs further apart than the rules ask.

SLOT      = 0.70               # Metal2 track pitch in a channel, 0.5 um between tracks against coupling
RISE      = 0.60               # Metal3 riser pitch
GAP_DEV   = 0.70               # between two devices of a row
GAP_WELL  = 2.50               # between NWells on different nets
TAP_EVERY = 14.0               # substrate and well taps at most this far apart
FENCE     = 1.20               # Metal4 vss lines either side of a summing-node riser
SHIELD    = 1.50               # half width of the Metal3 vss shield under it
HOLE      = 0.55               # half side of the shield's opening at a summing-node via
CLEAR     = 3.00               # vss fences past the ends of a summing-node track


class Item:
    """One PCell in a row with the nets of its terminals.

    A transistor's nets are (drain, gate, source), a tap's (well), a resistor's
    (top, bottom). Its pins are (x, net, side, start), side "up" for a terminal
    that runs into the channel above and "down" for one that runs below, start
    the height in the row where its Metal1 begins.
    """

    def __init__(self, kind, nets, width=0.0, length=0.0, fingers=1, well=None):
        self.kind, self.nets, self.width, self.length, self.fingers = kind, nets, width, length, fingers
        self.well, self.x = well, 0.0
        if kind in ("nmos", "pmos"):
            self.span, self.height = fingers * (length + 0.38) + 0.30, width / fingers
        elif kind == "ptap":
            self.span, self.height = 0.78, 0.78
        elif kind == "ntap":
            self.span, self.height = 1.00, 0.78
        elif kind == "cap":
            self.span, self.height = width + 1.2, width + 3.7
        else:
            self.span, self.height = 1.50, length + 1.0

    def pins(self):
        if self.kind in ("nmos", "pmos"):
            drain, gate, source = self.nets
            pitch = self.length + 0.38
            strips = [(self.x + 0.15 + i * pitch, source if i % 2 == 0 else drain, "down", 0.1)
                      for i in range(self.fingers + 1)]
            return strips + [(self.gate_x(), gate, "up", self.height + 0.33)]
        if self.kind in ("ntap", "ptap"):
            return [(self.x + self.span / 2, self.nets[0], "down", 0.3)]
        if self.kind == "cap":
            return [(self.x + 0.3, self.nets[1], "down", 2.8), (self.x + 1.82, self.nets[0], "down", 0.92)]
        return [(self.x + 0.75, self.nets[1], "down", 0.6), (self.x + 0.75, self.nets[0], "up", self.length + 0.78)]

    def gate_x(self):
        pitch = self.length + 0.38
        return self.x + 0.34 + self.length / 2 + (self.fingers - 1) * pitch / 2


class Row:
    """NMOS or PMOS items placed left to right in segments, with taps between them.

    segments is a list of (x, groups), and a group is a list of items on one
    well; a PMOS group gets its own NWell.
    """

    def __init__(self, kind, segments):
        self.kind, self.items, self.wells = kind, [], []
        tap = "ntap" if kind == "p" else "ptap"
        for x, groups in segments:
            for index, group in enumerate(groups):
                well = group[0].well if kind == "p" else "vss"
                x += GAP_WELL if index else 0.0
                first, since = x, TAP_EVERY
                for item in group + [None]:
                    if item is None or since + item.span > TAP_EVERY:
                        self.items.append(Item(tap, [well]))
                        self.items[-1].x, since = x, 0.0
                        x += self.items[-1].span + GAP_DEV
                    if item is not None:
                        item.x = x
                        self.items.append(item)
                        x += item.span + GAP_DEV
                        since += item.span + GAP_DEV
                self.wells.append((first, x - GAP_DEV, well))
        self.tall = max(item.height for item in self.items)
        self.y = 0.0

    def pins(self):
        return [pin for item in self.items for pin in item.pins()]

    def top(self):
        return self.y + self.tall + 0.60

    def draw(self, drawing):
        y = self.y
        for item in self.items:
            x = item.x
            if item.kind in ("nmos", "pmos"):
                drawing.pcell(item.kind, x, y, w=f"{item.width:.3f}u", l=f"{item.length:.3f}u", ng=str(item.fingers))
                self.draw_gate(drawing, item)
            elif item.kind == "ptap":
                drawing.pcell("ptap1", x, y, w="0.78u", l="0.78u")
            elif item.kind == "cap":
                side = f"{item.width:.3f}u"
                drawing.pcell("cmim", x + 0.6, y + 3.1, w=side, l=side)
                drawing.box("tm1", x + 1.0, y + 0.1, x + 2.64, y + 4.3)
                drawing.via(x + 1.82, y + 0.92, "m1", "tm1")
                drawing.via(x + 0.3, y + 2.8, "m1", "m5")
            elif item.kind == "ntap":
                drawing.box("activ", x, y, x + 1.0, y + 0.78)
                for cx in (x + 0.16, x + 0.5, x + 0.84):
                    for cy in (y + 0.22, y + 0.56):
                        drawing.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
                drawing.box("m1", x + 0.03, y + 0.09, x + 0.97, y + 0.69)
            else:
                drawing.pcell("rppd", x + 0.5, y + 0.5, w="0.5u", l=f"{item.length:.3f}u")
        if self.kind == "p":
            for first, last, well in self.wells:
                drawing.box("nwell", first - 0.4, y - 0.4, last + 0.4, y + self.tall + 0.4)

    def draw_gate(self, drawing, item):
        """Poly bar over the fingers' top ends, contacts and a Metal1 bar."""
        y = self.y + item.height
        pitch = item.length + 0.38
        centres = [item.x + 0.34 + item.length / 2 + i * pitch for i in range(item.fingers)]
        left = min(centres[0] - item.length / 2, centres[0] - 0.15)
        right = max(centres[-1] + item.length / 2, centres[-1] + 0.15)
        drawing.box("poly", left, y + 0.07, right, y + 0.55)
        for cx in centres:
            drawing.box("cont", cx - 0.08, y + 0.25, cx + 0.08, y + 0.41)
        drawing.box("m1", centres[0] - 0.13, y + 0.20, centres[-1] + 0.13, y + 0.46)


class Stack:
    """Rows from bottom to top, with the channels between them routed.

    Channel k lies below row k; channel len(rows) lies above the top row. fixed
    lists risers that come down from the stack's top edge, as (net, x).

    A guarded net (the summing nodes) rises on Metal4 over a Metal3 vss shield
    between Metal4 vss lines, from its lowest channel to the top edge, and no
    other riser comes near it. Its tracks take levels of their own, after every
    other track of their group, between vss fences, and no riser crosses them.
    A coupling from the decision or the outputs to a summing node would change
    the jump of the forced-decision reading and the gain unequally.
    """

    def __init__(self, rows, bottom, fixed=(), blocked=(), guarded=()):
        self.rows, self.bottom, self.fixed, self.blocked = rows, bottom, list(fixed), list(blocked)
        self.guarded = set(guarded)
        self.channels = [{"top": {}, "bottom": {}} for _ in range(len(rows) + 1)]
        for k, row in enumerate(rows):
            for x, net, side, _ in row.pins():
                group = self.channels[k]["top"] if side == "down" else self.channels[k + 1]["bottom"]
                group.setdefault(net, []).append(x)
        self.place_risers()
        self.assign_levels()
        self.place_rows()

    def nets_channels(self):
        where = {}
        for k, channel in enumerate(self.channels):
            for group in ("top", "bottom"):
                for net in channel[group]:
                    where.setdefault(net, []).append((k, group))
        return where

    def place_risers(self):
        """Metal3 risers: from outside, and between a net's tracks."""
        self.risers, top = [], len(self.rows) + 1
        taken = [(x, k + 0.5, k + 0.5) for x, k in self.blocked]
        where = self.nets_channels()
        for net, x in self.fixed:
            if net in self.guarded:
                k = min(k for k, _ in where[net])
                places = where[net]
                reach = SHIELD + 0.45 - RISE
                taken += [(x - reach + 2 * reach * i / 8, k, top) for i in range(9)]
            else:
                k, group = max(where[net])
                places = [(k, group)]
                taken.append((x, k, top))
            self.risers.append((net, x, k, top, "top"))
            for channel, group in places:
                self.channels[channel][group][net].append(x)
        assert self.guarded <= {net for net, _ in self.fixed}, "a guarded net rises from the top edge"
        spans = {}
        for net in self.guarded:
            for k, g in where[net]:
                xs = self.channels[k][g][net]
                lo, hi = spans.get((k, g), (min(xs), max(xs)))
                spans[(k, g)] = (min(lo, min(xs)), max(hi, max(xs)))
        zones = [(k, lo - 0.25 - CLEAR - 0.6, hi + 0.25 + CLEAR + 0.6) for (k, g), (lo, hi) in spans.items()]
        for net, x, k0, k1, end in self.risers:
            assert net in self.guarded or not any(lo < x < hi and k > k0 for k, lo, hi in zones), f"{net} crosses a summing node"
        for net, places in sorted(where.items()):
            if len(places) < 2 or net in self.guarded:
                continue
            k0, k1 = min(k for k, _ in places), max(k for k, _ in places)
            groups = {}
            for k, g in places:
                groups.setdefault(k, set()).add(g)
            crossed = {k for k in range(k0, k1 + 1)
                       if k0 < k < k1 or (k == k0 and "bottom" in groups[k]) or (k == k1 and "top" in groups[k])}
            forbidden = [(lo, hi) for k, lo, hi in zones if k in crossed]
            xs = [x for k, g in places for x in self.channels[k][g][net]]
            x = self.free_place(sum(xs) / len(xs), k0, k1, taken, forbidden)
            taken.append((x, k0, k1))
            self.risers.append((net, x, k0, k1, None))
            for k, g in places:
                self.channels[k][g][net].append(x)

    def free_place(self, want, k0, k1, taken, forbidden=()):
        candidates = sorted((round(want / RISE) + i) * RISE for i in range(-400, 400))
        for x in sorted(candidates, key=lambda c: abs(c - want)):
            if all(abs(x - tx) >= RISE - 0.01 or t1 < k0 or t0 > k1 for tx, t0, t1 in taken) and \
                    not any(lo < x < hi for lo, hi in forbidden):
                return x
        raise RuntimeError(f"no room for a riser near {want}")

    def assign_levels(self):
        """Tracks of a channel group by the left edge rule, top group from the top.

        Guarded tracks come last, one level each, with a vss fence on the level
        before and after each of them.
        """
        self.fences = []
        for k, channel in enumerate(self.channels):
            for group in ("top", "bottom"):
                levels, guarded = [], []
                for net, xs in sorted(channel[group].items(), key=lambda kv: min(kv[1])):
                    lo, hi = min(xs) - 0.25, max(max(xs) + 0.25, min(xs) + 0.55)
                    if net in self.guarded:
                        guarded.append((net, lo, hi, xs))
                        continue
                    for index, ends in enumerate(levels):
                        if lo > ends + 0.45:
                            levels[index] = hi
                            break
                    else:
                        index = len(levels)
                        levels.append(hi)
                    channel[group][net] = (index, lo, hi, xs)
                count = len(levels)
                if guarded:
                    first, last = min(g[1] for g in guarded) - CLEAR, max(g[2] for g in guarded) + CLEAR
                    self.fences.append((k, group, count, first, last))
                    for net, lo, hi, xs in guarded:
                        channel[group][net] = (count + 1, lo, hi, xs)
                        self.fences.append((k, group, count + 2, first, last))
                        count += 2
                    count += 1
                channel[group + "_count"] = count

    def place_rows(self):
        y = self.bottom
        self.channel_y = []
        for k, channel in enumerate(self.channels):
            count = channel["top_count"] + channel["bottom_count"]
            height = max(count * SLOT + 0.8, 1.2)
            base = y
            top = snap(y + height)
            self.channel_y.append((base, top))
            if k < len(self.rows):
                self.rows[k].y = snap(top + 0.3)
                y = snap(self.rows[k].top())
        self.top_edge = self.channel_y[-1][1]

    def level_y(self, k, group, index):
        base, top = self.channel_y[k]
        return top - 0.4 - index * SLOT if group == "top" else base + 0.4 + index * SLOT

    def draw(self, drawing):
        for row in self.rows:
            row.draw(drawing)
        for k, row in enumerate(self.rows):
            for x, net, side, start in row.pins():
                if side == "down":
                    y = self.level_y(k, "top", self.channels[k]["top"][net][0])
                    drawing.box("m1", x - 0.08, y, x + 0.08, row.y + start)
                else:
                    y = self.level_y(k + 1, "bottom", self.channels[k + 1]["bottom"][net][0])
                    drawing.box("m1", x - 0.08, row.y + start, x + 0.08, y)
                drawing.via(x, y, "m1", "m2", {"m1": "v", "m2": "h"})
        for k, channel in enumerate(self.channels):
            for group in ("top", "bottom"):
                for net, (index, lo, hi, xs) in channel[group].items():
                    y = self.level_y(k, group, index)
                    drawing.box("m2", lo, y - 0.1, hi, y + 0.1)
        for k, group, index, lo, hi in self.fences:
            drawing.box("m2", lo, self.level_y(k, group, index) - 0.1, hi, self.level_y(k, group, index) + 0.1)
        for k, channel in enumerate(self.channels):
            for group in ("top", "bottom"):
                fences = [f for f in self.fences if f[:2] == (k, group)]
                if not fences:
                    continue
                first, last = fences[0][3], fences[0][4]
                ys = [self.level_y(k, group, f[2]) for f in fences]
                for x in (first, last - 0.2):
                    drawing.box("m2", x, min(ys) - 0.1, x + 0.2, max(ys) + 0.1)
                for net in self.guarded & set(channel[group]):
                    index, lo, hi, xs = channel[group][net]
                    y = self.level_y(k, group, index)
                    drawing.box("m2", first, y - 0.1, lo - 0.45, y + 0.1)
                    drawing.box("m2", hi + 0.45, y - 0.1, last, y + 0.1)
        for net, x, k0, k1, end in self.risers:
            ys = []
            for k in range(max(k0, 0), min(k1, len(self.channels) - 1) + 1):
                for group in ("top", "bottom"):
                    if net in self.channels[k][group]:
                        y = self.level_y(k, group, self.channels[k][group][net][0])
                        ys.append(y)
                        if net not in self.guarded:
                            drawing.via(x, y, "m2", "m3", {"m2": "h", "m3": "v"})
            if net in self.guarded:
                self.draw_corridor(drawing, x, ys)
                continue
            if end == "top":
                ys.append(self.top_edge)
            elif end == "bottom":
                ys.append(self.bottom)
            drawing.box("m3", x - 0.15, min(ys) - 0.1, x + 0.15, max(ys) + 0.1)

    def draw_corridor(self, drawing, x, ys):
        """A guarded riser from its lowest track to the top edge, with its shield.

        The shield opens only where the riser drops to its own tracks, and
        joins the fences of every channel that it crosses.
        """
        bottom, top = min(ys), self.top_edge
        for y in ys:
            drawing.via(x, y, "m2", "m4", {"m2": "h", "m4": "v"})
        drawing.box("m4", x - 0.15, bottom - 0.1, x + 0.15, top)
        for side in (-1, 1):
            drawing.box("m4", x + side * FENCE - 0.15, bottom - 1.0, x + side * FENCE + 0.15, top)
        holes = sorted(ys)
        start = bottom - 1.2
        for y in holes + [top - 0.9 + HOLE]:
            if y - HOLE > start:
                drawing.box("m3", x - SHIELD, start, x + SHIELD, y - HOLE)
            if y in holes:
                drawing.box("m3", x - SHIELD, y - HOLE, x - HOLE, y + HOLE)
                drawing.box("m3", x + HOLE, y - HOLE, x + SHIELD, y + HOLE)
            start = y + HOLE
        y = bottom - 0.6
        while y < top - 1.3:
            if all(abs(y - hole) > HOLE + 0.4 for hole in holes):
                for side in (-1, 1):
                    drawing.via(x + side * FENCE, y, "m3", "m4", {"m3": "v", "m4": "v"})
            y += 4.0
        ties = [self.level_y(k, group, channel[group]["vss"][0]) for k, channel in enumerate(self.channels)
                for group in ("top", "bottom") if "vss" in channel[group]
                and channel[group]["vss"][1] < x - SHIELD < x + SHIELD < channel[group]["vss"][2]]
        ties = [y for y in ties if bottom - 1.0 < y < top - 1.3]
        assert ties, "a shield with no vss track under it"
        ties += [self.level_y(k, group, index) for k, group, index, lo, hi in self.fences if lo < x < hi]
        for y in ties:
            for side in (-1, 1):
                drawing.via(x + side * FENCE, y, "m2", "m3", {"m2": "h"})


# ------------------------------------------------------------------------------
# Devices from the tables
# ------------------------------------------------------------------------------

def table(text, **values):
    """The word lists of a whitespace table, without its comments."""
    return [line.split() for line in text.format(**values).splitlines() if line.strip() and not line.startswith("#")]


def gate_devices(name, kind, wn, wp, *nets):
    """Transistors of an inverter, NAND or NOR gate."""
    *ins, out = nets
    wn, wp, mid = float(wn), float(wp), name + ".mid"
    if kind == "inv":
        return {name + ".n": ("n", wn, 0.13, 1, out, ins[0], "vss", "vss"),
                name + ".p": ("p", wp, 0.13, 1, out, ins[0], "vdd", "vdd")}
    if kind == "nand2":
        return {name + ".na": ("n", wn, 0.13, 1, out, ins[0], mid, "vss"),
                name + ".nb": ("n", wn, 0.13, 1, mid, ins[1], "vss", "vss"),
                name + ".pa": ("p", wp, 0.13, 1, out, ins[0], "vdd", "vdd"),
                name + ".pb": ("p", wp, 0.13, 1, out, ins[1], "vdd", "vdd")}
    return {name + ".na": ("n", wn, 0.13, 1, out, ins[0], "vss", "vss"),
            name + ".nb": ("n", wn, 0.13, 1, out, ins[1], "vss", "vss"),
            name + ".pa": ("p", wp, 0.13, 1, mid, ins[0], "vdd", "vdd"),
            name + ".pb": ("p", wp, 0.13, 1, out, ins[1], mid, "vdd")}


def all_devices():
    """Every device of the cell: name -> (type, w, l, fingers, nets...)."""
    devices = {}
    for name, kind, width, length, fingers, *nets in table(DEVICES):
        devices[name] = (kind, float(width), float(length), int(fingers), *nets)
    for boot, *terminals, switch, fingers, boost in table(BOOTSTRAPS):
        local = dict(zip(("in", "out", "gate", "ck", "ckb"), terminals), vdd="vdd", vss="vss")
        for name, kind, width, length, fingers, *nets in table(BOOTSTRAP, switch=switch, fingers=fingers, boost=boost):
            nets = [local.get(net, boot + "." + net) for net in nets]
            devices[boot + "." + name] = (kind, float(width), float(length), int(fingers), *nets)
    for row in table(GATES):
        devices.update(gate_devices(*row))
    return devices


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom up. Side p sits on the left, side n mirrors it on the
# right, and ota1 is in the middle under the summing nodes. Letters of a pattern
# stand for chunks of devices, X for a dummy finger whose terminals all sit on
# one net, so that the pair and the first-stage loads are common-centroid.

EDGE    = 100.0                # half width of the transistor rows
PASSAGE = 11.0                 # capacitors clear of the middle, where the outputs pass the corridors
SINKS   = "XDABACBCDDCBCBADAACBDX"


def floorplan(devices):
    def item(name, fingers=None):
        kind, width, length, total, *nets = devices[name]
        fingers = fingers or total
        kinds = {"n": "nmos", "p": "pmos"}
        piece = Item(kinds.get(kind, kind), nets[:3] if kind in "np" else nets, width * fingers / total, length,
                     fingers, nets[3] if kind == "p" else None)
        piece.name = name
        return piece

    def pattern(letters, legend, size=1):
        first = devices[legend["A"]]
        items = []
        for letter in letters:
            if letter == "X":
                kind, width, length, total, *nets = first
                tie = nets[3]
                items.append(Item({"n": "nmos", "p": "pmos"}[kind], [tie] * 3, width / total, length, 1,
                                  tie if kind == "p" else None))
            else:
                items.append(item(legend[letter], size))
        return items

    def row(kind, left, centre, right):
        segments = []
        if left:
            segments.append((-EDGE, left))
        if centre:
            width = Row(kind, [(0.0, centre)]).items[-1].x + 1.0
            segments.append((snap(-width / 2), centre))
        if right:
            width = Row(kind, [(0.0, right)]).items[-1].x + 1.0
            segments.append((snap(EDGE - width), right))
        return Row(kind, segments)

    gates = [name for name in devices if "." in name and name.split(".")[0] in {g[0] for g in table(GATES)}]
    logic_n = [item(n) for n in gates if devices[n][0] == "n"]
    logic_p = [item(n) for n in gates if devices[n][0] == "p"]
    cmfb = [g[0] for g in table(DEVICES) if g[0].startswith("s") and g[0][-1] in "np" and g[0] not in ("sump",)]
    cmfb_n = [item(n) for n in cmfb if devices[n][0] == "n"]
    cmfb_p = [item(n) for n in cmfb if devices[n][0] == "p"]

    def switches_n(mirror):
        s = "n" if mirror else "p"
        names = [f"tg{s}{b}n" for b in range(5)] + [f"top{b}{s}" for b in range(5)] + [f"alo{s}", f"blo{s}", f"lb{s}", f"lf{s}"]
        return [item(n) for n in (names[::-1] if mirror else names)]

    def switches_p(mirror):
        s = "n" if mirror else "p"
        names = [f"tg{s}{b}p" for b in range(5)] + [f"ahi{s}", f"bhi{s}"]
        return [item(n) for n in (names[::-1] if mirror else names)]

    def boot_n(mirror):
        s = "n" if mirror else "p"
        names = [f"b{k}{s}.{d}" for k in ("in", "fb") for d in ("switch", "input", "bottom", "start", "follow", "cascode", "down")]
        return [item(n) for n in (names[::-1] if mirror else names)]

    def boot_p(mirror):
        s = "n" if mirror else "p"
        groups = [[item(f"b{k}{s}.charge"), item(f"b{k}{s}.top")] for k in ("in", "fb")]
        groups.append([item(f"bin{s}.hold"), item(f"bfb{s}.hold")])
        return groups[::-1] if mirror else groups

    reset_n = [item(f"breset.{d}") for d in ("switch", "input", "bottom", "start", "follow", "cascode", "down")]
    reset_p = [[item("breset.charge"), item("breset.top")], [item("breset.hold")]]
    rows = [
        row("n", None, [logic_n], None),
        row("p", None, [logic_p], None),
        row("n", [switches_n(False)], [[item("topp")], reset_n, [item("topn")]], [switches_n(True)]),
        row("p", [switches_p(False)], reset_p, [switches_p(True)]),
        row("n", [boot_n(False)], [[item("mb2"), item("mb3"), item("mr5a")]
                                   + pattern(SINKS, {"A": "mspa", "B": "mspb", "C": "msna", "D": "msnb"})
                                   + [item("mr5b")]], [boot_n(True)]),
        row("n", None, [[item("mrs")] + pattern("XABBAX", {"A": "m5p", "B": "m5n"}, 7) + [item("mro")]], None),
        row("n", None, [[item("rzp")] + pattern("XABBAABBAX", {"A": "mncp", "B": "mncn"}, 4) + [item("rzn")]], None),
        row("p", boot_p(False), [pattern("XABBAABBAX", {"A": "mcp", "B": "mcn"}, 2)
                                 + pattern("ABBA", {"A": "m7p", "B": "m7n"}, 3) + [item("mr7")]], boot_p(True)),
        row("p", None, [pattern("XABBAABBAX", {"A": "mip", "B": "min"}), [item("mb0"), item("mb1"), item("mr6")]], None),
        row("p", None, [pattern("XABBA", {"A": "m6p", "B": "m6n"}, 4) + [item("mt", 8), item("mt", 8)]
                        + pattern("ABBAX", {"A": "m6p", "B": "m6n"}, 4)], None),
        row("n", None, [cmfb_n], None),
        row("p", None, [cmfb_p], None),
    ]

    def measured(groups):
        return Row("n", [(0.0, groups)]).items[-1].x + 1.0

    def caps(left, middle_left, middle_right, right):
        return Row("n", [(-EDGE + 8, left), (-PASSAGE - measured(middle_left), middle_left),
                         (PASSAGE, middle_right), (EDGE - 8 - measured(right), right)])

    rows.append(caps([[item("bfbp.boost")]], [[item("crp2"), item("crp"), item("cmp")]],
                     [[item("cmn"), item("crn"), item("crn2")]], [[item("bfbn.boost")]]))
    rows.append(caps([[item("binp.boost")]], [[item("breset.boost"), item("ccp")]], [[item("ccn")]], [[item("binn.boost")]]))
    drawn = {}
    for row_ in rows:
        for piece in row_.items:
            if piece.kind not in ("ntap", "ptap") and getattr(piece, "name", None):
                drawn[piece.name] = drawn.get(piece.name, 0) + piece.fingers
    missing = {name: (drawn.get(name, 0), devices[name][3]) for name in devices if drawn.get(name, 0) != devices[name][3]}
    assert not missing, f"devices not drawn in full: {missing}"
    return rows


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
PORTS = ("vdd vss vinp vinn outp outn loopp loopn cms cmc sump sumn gfp gfn vrefp vrefn vcm vcmi ib "
         "trim4 trim3 trim2 trim1 trim0 test1 test0 p1 p1b p1e p1eb p2 p2b hi lo rdy dh dl").split()


def build(path):
    drawing = Drawing("mdac1_core")
    rows = floorplan(all_devices())
    probe = [Half(Drawing("probe"), side, 0.0, 0.0) for side in "pn"]
    spines = []
    for half in probe:
        half.draw()
        for name, levels in half.spines.items():
            u = half.right + 1.5 if name == "sum" else half.spine_u(name)
            spines.append((half.net(name), half.x(u)))
        spines.append(("vss", half.x(10.5 * PITCH)))
    blocked = [(x, k) for k, row in enumerate(rows) for item in row.items if item.kind == "cap"
               for x in [item.x - 0.5 + 0.3 * i for i in range(int((item.span + 1.0) / 0.3) + 1)]]

    stack = Stack(rows, 0.0, spines, blocked, guarded=("sump", "sumn"))
    stack.draw(drawing)
    bottom = stack.top_edge + 7.0
    halves = [Half(drawing, side, 0.0, bottom) for side in "pn"]
    for half in halves:
        half.draw()
        for name in half.spines:
            if name == "sum":
                x = half.x(half.right + 1.5)
                drawing.box("m4", x - 0.15, stack.top_edge - 0.1, x + 0.15, half.spine_bottom - 1.0)
                continue
            u = half.spine_u(name)
            drawing.box("m3", half.x(u) - 0.15, stack.top_edge - 0.1, half.x(u) + 0.15, half.spine_bottom + 0.3)
        x = half.x(10.5 * PITCH)
        y = half.centres[-1] - HALF_PLATE - BUS / 2
        drawing.via(x, y, "m3", "m5")
        drawing.box("m3", x - 0.15, stack.top_edge - 0.1, x + 0.15, y)
    unused = 0
    for net in PORTS:
        tracks = [(k, group) for k, channel in enumerate(stack.channels) for group in ("top", "bottom") if net in channel[group]]
        if tracks:
            k, group = tracks[0]
            index, lo, hi, xs = stack.channels[k][group][net]
            drawing.label("m2", net, lo + 0.1, stack.level_y(k, group, index))
        else:
            x = EDGE + 2.0 + unused * RISE
            drawing.box("m3", x - 0.15, stack.bottom, x + 0.15, stack.bottom + 1.0)
            drawing.label("m3", net, x, stack.bottom + 0.1)
            unused += 1
    drawing.write(path)
    return drawing, stack, halves


if __name__ == "__main__":
    build(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "mdac1_core.gds"))
