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
# Capacitor array
# ------------------------------------------------------------------------------
# Counts of one side, as in spice/mdac1_array.spice
CS_A      = 92                 # Cs half A units
CS_B      = 93                 # Cs half B units
CF        = 193                # Cf units
BANK_BITS = 5                  # pairs per bit: 1, 2, 4, 8, 16

UNIT      = 1.15               # MIM side, um
PLATE     = 2.35               # Metal5 bottom plate drawn by the PCell
PAD       = 1.64               # TopMetal1 over every unit, encloses TopVia2
PITCH     = 3.60               # unit pitch along a row
COLUMNS   = 22                 # active columns of one side, 11 dominoes
MAIN_ROWS = 9                  # main rows above and again below the bank rows
BANK_ROWS = 3
GAP       = 0.30               # plate to channel shield
TRACK     = 0.41               # Metal2 track pitch in a channel
OUTER     = 8.4                # channel between bank and main rows, past the extractor's reach
INNER     = 0.93               # gap between bank rows, TopMetal1 pads 1.64 apart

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

    def pcell(self, name, x, y, mirror=False, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), parameters)
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
        self.top.insert(db.CellInstArray(self.variants[key], trans))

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
    dummies = {(0, 0), (0, dominoes - 1), (MAIN_ROWS // 2, 0), (MAIN_ROWS // 2, dominoes - 1)}
    dummies |= {(rows - 1 - r, dominoes - 1 - d) for r, d in dummies}
    odd = (MAIN_ROWS - 1, dominoes // 2)
    assert spare == 2 * len(dummies) + 2, "dummy dominoes must fill the spare slots"
    grid = [[None] * COLUMNS for _ in range(rows)]
    for r, d in dummies | {odd}:
        grid[r][2 * d] = grid[r][2 * d + 1] = "dummy"
    mirror = (rows - 1 - odd[0], dominoes - 1 - odd[1])
    grid[mirror[0]][2 * mirror[1]], grid[mirror[0]][2 * mirror[1] + 1] = "b", "f"
    upper = [(r, c) for r in range(MAIN_ROWS) for c in range(COLUMNS) if grid[r][c] is None]
    order = deficit_order({"a": CS_A // 2, "b": CS_B // 2, "f": CF // 2}, len(upper))
    for (r, c), kind in zip(upper, order):
        grid[r][c] = grid[rows - 1 - r][COLUMNS - 1 - c] = kind
    return grid


def plan_bank():
    """Bank rows: one domino per pair, bit 0 in the middle, the quarter unit beside it."""
    dominoes = COLUMNS // 2
    centre = (BANK_ROWS // 2, dominoes // 2)
    quarter = [(centre[0], centre[1] - 1), (centre[0], centre[1] + 1)]
    slots = [(b, d) for b in range(BANK_ROWS) for d in range(dominoes)]
    upper = [s for s in slots if s < centre and s not in quarter]
    counts = {bit: 2 ** bit // 2 for bit in range(1, BANK_BITS)}
    assert 2 * len(upper) == 2 ** BANK_BITS - 2, "bank rows must hold every pair"
    grid = {centre: ("pair", 0)}
    for slot, bit in zip(upper, deficit_order(counts, len(upper))):
        grid[slot] = grid[(BANK_ROWS - 1 - slot[0], dominoes - 1 - slot[1])] = ("pair", bit)
    grid[quarter[0]] = ("quarter", 0)
    grid[quarter[1]] = ("quarter", 1)
    return grid


def unit_nets(kind):
    """Top net, bottom net and stub of a main-row unit."""
    if kind == "dummy":
        return ("vss", "vss", "")
    return ("sum", "s" + kind, "down")


def domino_nets(entry, number, d):
    """The two units of a bank domino, left to right.

    Bit plates (a) and summing-node plates (b) alternate in pairs along every
    bank row, a b b a a b, and the rows repeat each other, so a plate faces
    only plates of its own kind across every gap and needs no shield. A bit
    plate is wired up its column to the channel above the bank rows, a summing
    plate down its column to the channel below them.
    """
    kind, index = entry
    if kind == "pair":
        middle = f"m{index}_{number}"
        units = [(middle, f"t{index}", "up"), (middle, "sum", "down")]
    elif index == 0:
        units = [("q1", "q2", "up"), ("q1", "sum", "down")]
    else:
        units = [("q3", "q2", "up"), ("q3", "sf", "down")]
    return units[::-1] if d % 2 else units


def plan_rows():
    """Rows from top to bottom as (kind, units, channel height below)."""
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
        rows.append(("main", [unit_nets(kind) for kind in main[r]]))
    rows.append(("ring", [("vss", "vss", "")] * COLUMNS))
    return rows


TRACK_ORDER = ["sf", "sa", "sb", "t4", "t3", "t2", "t1", "t0", "q2", "sum"]


def plan_channels(rows):
    """Each channel below a row but the last as (tracks, height, kind).

    Tracks are listed top to bottom. A main channel carries the bottom-plate
    tracks of the row above it under vss shields on Metal4 and Metal5. The bank
    rows lie close together and carry no tracks between them; their column
    lines end in the tall channels above and below them, where the tracks sit
    under a Metal4 shield and between vss guards, far from the bank plates.
    """
    channels = []
    bank_units = [u for kind, units in rows if kind == "bank" for u in units]
    for above, below in zip(rows, rows[1:]):
        upper = sorted({u[1] for u in above[1] if u[2] == "down"}, key=TRACK_ORDER.index)
        if above[0] == below[0] == "bank":
            channels.append(([], INNER, "inner"))
        elif below[0] == "bank":
            bits = sorted({u[1] for u in bank_units if u[2] == "up"}, key=TRACK_ORDER.index)
            channels.append((upper + ["vss"] + bits + ["vss"], OUTER, "over"))
        elif above[0] == "bank":
            lower = sorted({u[1] for u in bank_units if u[2] == "down"}, key=TRACK_ORDER.index, reverse=True)
            tracks = ["vss"] + [x for name in lower for x in (name, "vss")]
            channels.append((tracks, OUTER, "under"))
        else:
            channels.append((upper, TRACK * 4 + 1.0, "main"))
    return channels


# ------------------------------------------------------------------------------
# Array drawing
# ------------------------------------------------------------------------------
HALF_PLATE = PLATE / 2
HALF_PAD   = PAD / 2
SHIELD     = 0.42              # Metal5 shield between dominoes
STRIP      = 0.30              # Metal5 strip inside a domino, on its own top net
LANDING    = 0.62              # TopVia1 landing on that strip
BUS        = 1.80              # vss buses around the array, Metal5 and TopMetal1
SPINE      = 0.60              # Metal3 spine pitch beside the array
CENTRE     = 5.00              # from the Metal5 bus to the axis between the halves


class Half:
    """One side of the array, drawn in its own frame and mirrored for side n.

    The frame has x along the rows, away from the other half, and y upward. Unit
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
            for d in range(COLUMNS // 2):
                left, right = units[2 * d], units[2 * d + 1]
                assert left[0] == right[0], "a domino joins top plates of one net"
                middle = (2 * d + 0.5) * PITCH
                self.box("tm1", 2 * d * PITCH - HALF_PAD, y - HALF_PAD, (2 * d + 1) * PITCH + HALF_PAD, y + HALF_PAD)
                reach = HALF_PLATE + GAP + 0.1 if left[0] == "vss" else HALF_PLATE
                self.box("m5", middle - STRIP / 2, y - reach, middle + STRIP / 2, y + reach)
                self.box("m5", middle - LANDING / 2, y - LANDING / 2, middle + LANDING / 2, y + LANDING / 2)
                self.via(middle, y, "m5", "tm1")
                if left[0] == "sum":
                    self.via(middle, y, "tm1", "tm2")
                if left[1] == "vss":
                    for c, sign in ((2 * d, -1), (2 * d + 1, 1)):
                        edge = c * PITCH + sign * HALF_PLATE
                        self.box("m5", edge, y - 0.5, edge + sign * ((PITCH - PLATE - SHIELD) / 2 + 0.05), y + 0.5)
            if kind == "main":
                first = min(c for c, u in enumerate(units) if u[0] == "sum") * PITCH
                self.box("tm2", first - 1.0, y - 1.0, self.right + 2.5, y + 1.0)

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

    # shields between dominoes and in the channels of the main rows
    def draw_shields(self):
        for r in range(1, len(self.rows) - 1):
            y = self.centres[r]
            if self.rows[r][0] == "bank":
                continue
            for k in range(-1, COLUMNS // 2):
                u = (2 * k + 1.5) * PITCH
                self.box("m5", u - SHIELD / 2, y - HALF_PLATE - GAP - 0.1, u + SHIELD / 2, y + HALF_PLATE + GAP + 0.1)
        for r, (tracks, height, kind) in enumerate(self.channels):
            top = self.centres[r] - HALF_PLATE - GAP
            bottom = self.centres[r + 1] + HALF_PLATE + GAP
            if kind == "main":
                for layer in ("m5", "m4"):
                    self.box(layer, self.left + 0.01, bottom, self.right - 0.01, top)
                for u in (self.left + 0.6, self.right - 0.6):
                    for y in (bottom + 0.3, top - 0.3):
                        self.via(u, y, "m4", "m5")
            elif kind in ("over", "under"):
                levels = [y for _, y in self.track_levels(r)]
                self.box("m4", self.left + 0.01, min(levels) - 0.4, self.right - 0.01, max(levels) + 0.4)
                for u in (self.left + 0.6, self.right - 0.6):
                    self.via(u, (min(levels) + max(levels)) / 2, "m4", "m5")

    def track_levels(self, r):
        """The y of every track of channel r, top to bottom."""
        tracks, height, kind = self.channels[r]
        top = self.centres[r] - HALF_PLATE - GAP - 0.3
        bottom = self.centres[r + 1] + HALF_PLATE + GAP + 0.3
        if kind == "under":
            return [(name, bottom + 0.1 + TRACK * (len(tracks) - 1 - i)) for i, name in enumerate(tracks)]
        return [(name, top - 0.1 - TRACK * i) for i, name in enumerate(tracks)]

    # channels: stubs from the main plates and the Metal2 tracks
    def draw_channels(self):
        self.ends = {}
        for r in range(len(self.channels)):
            levels = self.track_levels(r)
            level = {name: y for name, y in levels if name != "vss"}
            if self.rows[r][0] == "main":
                for c, unit in enumerate(self.rows[r][1]):
                    if unit[2] != "down":
                        continue
                    u, plate = c * PITCH, self.centres[r] - (HALF_PLATE - 0.25)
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
            if name != "q2":
                self.spines.setdefault(name, []).append(y)
            if name == "sum":
                self.box("m2", min(places) - 0.3, y - 0.1, self.right + 1.5, y + 0.1)
            elif name == "q2":
                self.box("m2", min(places) - 0.3, y - 0.1, max(places) + 0.3, y + 0.1)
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
                first = c * PITCH - TRACK * (len(lines) - 1) / 2
                target = self.levels[channel]
                edge = self.centres[bank[0]] + HALF_PLATE if direction == "up" else self.centres[bank[-1]] - HALF_PLATE
                for i, name in enumerate(lines):
                    u = first + TRACK * i
                    rows = [r for r, unit in units if unit[1] == name and unit[2] == direction]
                    if name == "vss":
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
