"""Drawn cells of the kahu core on SKY130, written as GDS under build/gds."""

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

GRID = 0.005
OUT_DIR = Path(__file__).resolve().parent.parent / "build" / "gds"

# GDS layer and datatype
DIFF, TAP = (65, 20), (65, 44)
POLY, LICON = (66, 20), (66, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
NWELL, LVTN = (64, 20), (125, 44)
TEXT_TYPE = 5

# cut rules: size, spacing, enclosure by the layer below and above
CUTS = {
    MCON: (0.17, 0.19, LI, 0.0, MET1, 0.06),
    VIA1: (0.15, 0.17, MET1, 0.085, MET2, 0.085),
    VIA2: (0.20, 0.20, MET2, 0.085, MET3, 0.085),
    VIA3: (0.20, 0.20, MET3, 0.09, MET4, 0.065),
}
STACK = [LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4]

LICON_SIZE, LICON_SPACE = 0.17, 0.17
LICON_TO_GATE = 0.055
DIFF_AROUND_LICON = 0.06
LI_AROUND_LICON = 0.08
POLY_AROUND_LICON = 0.08
NPC_AROUND_LICON = 0.1
POLY_PAST_DIFF = 0.13
POLY_SPACE = 0.21
IMPLANT_AROUND_DIFF = 0.125

# MIM: capm inside met3, via3 inside capm, plates on different nets apart
CAPM_IN_MET3 = 0.14
VIA3_IN_CAPM = 0.14
MIM_SPACE = 1.5


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT_TYPE))


def cut_array(cell, layer, box, size, space):
    """Squares of one cut layer, as many as fit in box, centred; returns the box they fill."""
    pitch = size + space
    columns = max(1, math.floor((box[2] - box[0] + space) / pitch + 1e-9))
    rows = max(1, math.floor((box[3] - box[1] + space) / pitch + 1e-9))
    x0 = snap(box[0] + (box[2] - box[0] - (columns * pitch - space)) / 2)
    y0 = snap(box[1] + (box[3] - box[1] - (rows * pitch - space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return (x0, y0, x0 + columns * pitch - space, y0 + rows * pitch - space)


def licons(cell, box, pad=None):
    """Local contacts in box with li over them, and a pad of poly under them where asked."""
    filled = cut_array(cell, LICON, box, LICON_SIZE, LICON_SPACE)
    if pad:
        rect(cell, POLY, *grow(filled, pad))
    return rect(cell, LI, *grow(filled, LI_AROUND_LICON))


def via_stack(cell, box, bottom, top):
    """Cuts from metal bottom up to metal top over box, each metal enclosing the cuts next to it."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    margins = {}
    for cut in levels[1::2]:
        size, space, below, below_margin, above, above_margin = CUTS[cut]
        cut_array(cell, cut, box, size, space)
        margins[below] = max(margins.get(below, 0.0), below_margin)
        margins[above] = max(margins.get(above, 0.0), above_margin)
    return {metal: rect(cell, metal, *grow(box, margin)) for metal, margin in margins.items()}


def poly_contact(cell, x, y):
    """Poly pad with one licon at (x, y), its npc and li; returns the licon box."""
    box = (x, y, x + LICON_SIZE, y + LICON_SIZE)
    licons(cell, box, POLY_AROUND_LICON)
    rect(cell, NPC, *grow(box, NPC_AROUND_LICON))
    return box


def mos_row(cell, x, y, width, length, gates, contacted, implant=NSDM):
    """One diffusion strip along x with vertical gates.

    contacted[k] says whether position k (0 the left end, gates the right end, the rest the gaps between gates)
    carries licons. Gaps are all wide enough for a licon, so a contacted row and an uncontacted one have the same
    gate pitch. Returns the gate x spans and the li box at each contacted position.
    """
    end = snap(DIFF_AROUND_LICON + LICON_SIZE + LICON_TO_GATE)
    gap = snap(2 * LICON_TO_GATE + LICON_SIZE)
    total = 2 * end + gates * length + (gates - 1) * gap
    diff = rect(cell, DIFF, x, y, x + total, y + width)
    rect(cell, implant, *grow(diff, IMPLANT_AROUND_DIFF))

    spans = []
    for gate in range(gates):
        left = x + end + gate * (length + gap)
        spans.append((snap(left), snap(left + length)))
        rect(cell, POLY, left, y - POLY_PAST_DIFF, left + length, y + width + POLY_PAST_DIFF)

    starts = [x + DIFF_AROUND_LICON] + [right + LICON_TO_GATE for _, right in spans[:-1]]
    starts.append(x + total - end + LICON_TO_GATE)
    contacts = {}
    for position, start in enumerate(starts):
        if contacted[position]:
            box = (start, y + DIFF_AROUND_LICON, start + LICON_SIZE, y + width - DIFF_AROUND_LICON)
            contacts[position] = licons(cell, box)
    return spans, contacts, diff


def tap_ring(cell, inner, width, implant=PSDM):
    """Tap ring around inner with licons and li all round; returns the outer box."""
    outer = grow(inner, width)
    sides = [
        (outer[0], outer[1], inner[0], outer[3]),
        (inner[2], outer[1], outer[2], outer[3]),
        (inner[0], outer[1], inner[2], inner[1]),
        (inner[0], inner[3], inner[2], outer[3]),
    ]
    for number, side in enumerate(sides):
        rect(cell, TAP, *side)
        rect(cell, implant, *grow(side, IMPLANT_AROUND_DIFF))
        rect(cell, LI, *side)
        # top and bottom sides stop short of the corners, whose licons belong to the left and right sides
        trim = 0.0 if number < 2 else LICON_SPACE + DIFF_AROUND_LICON
        field = (side[0] + DIFF_AROUND_LICON + trim, side[1] + DIFF_AROUND_LICON,
                 side[2] - DIFF_AROUND_LICON - trim, side[3] - DIFF_AROUND_LICON)
        cut_array(cell, LICON, field, LICON_SIZE, LICON_SPACE)
    return outer


def tap_strip(cell, box, implant=PSDM):
    """A straight tap with licons and li, its ends kept clear of the ring it joins."""
    rect(cell, TAP, *box)
    rect(cell, implant, *grow(box, IMPLANT_AROUND_DIFF))
    rect(cell, LI, *box)
    trim = DIFF_AROUND_LICON + LICON_SIZE + LICON_SPACE
    field = (box[0] + trim, box[1] + DIFF_AROUND_LICON, box[2] - trim, box[3] - DIFF_AROUND_LICON)
    cut_array(cell, LICON, field, LICON_SIZE, LICON_SPACE)
    return box


def mim(cell, x, y, side, toward):
    """cap_mim_m3_1 of side x side: met3 bottom plate, capm top plate reached by via3 and met4.

    Magic counts met4 over the capm as coupling to the met3 plate below, which the capm shields in fact, so the top
    plate is reached by one via3 in the top corner on the side toward (-1 left, 1 right), where the least met4 lies
    over the plate.
    """
    capm = rect(cell, CAPM, x, y, x + side, y + side)
    plate = rect(cell, MET3, *grow(capm, CAPM_IN_MET3))
    size = CUTS[VIA3][0]
    left = x + VIA3_IN_CAPM if toward < 0 else x + side - VIA3_IN_CAPM - size
    bottom = y + side - VIA3_IN_CAPM - size
    via = rect(cell, VIA3, left, bottom, left + size, bottom + size)
    top = rect(cell, MET4, *grow(via, CUTS[VIA3][5]))
    return capm, plate, top


def write(cell):
    cell.flatten()
    # gdstk keeps 1 nm, so a shape off the 5 nm grid would pass unnoticed until DRC
    points = [point for polygon in cell.polygons for point in polygon.points] + [text.origin for text in cell.labels]
    off = [tuple(map(float, point)) for point in points
           if any(abs(value / GRID - round(value / GRID)) > 1e-6 for value in point)]
    if off:
        raise ValueError(f"{cell.name}: {len(off)} points off the {GRID} um grid, first {off[0]}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT_DIR / f"{cell.name}.gds")


# kahu_feedback

UNIT_W, UNIT_L, UNITS = 1.0, 4.0, 4
LEG_GAP = 0.85
LEGS = ["dummy"] + ["replica"] * 5 + ["mf"] + ["replica"] * 5 + ["dummy"]
RUNG = 0.36
RUNG_TO_DIFF = 0.1
RUNG_TO_GATE = POLY_PAST_DIFF + POLY_SPACE + 0.02


def feedback():
    cell = gdstk.Cell("kahu_feedback")
    pitch = UNIT_W + LEG_GAP
    top_leg = len(LEGS) - 1

    rows = {}
    for index, role in enumerate(LEGS):
        inner = role == "dummy"
        rows[index] = mos_row(cell, 0.0, index * pitch, UNIT_W, UNIT_L, UNITS, [True] + [inner] * (UNITS - 1) + [True])
    spans, _, diff = rows[0]
    length = diff[2]
    bar_left = length + 1.0

    # active gates: one poly ladder, closed by a rung in each outer leg gap that runs out under the IREP bar
    low_rung = (spans[0][0], UNIT_W + RUNG_TO_GATE, bar_left + 0.45, pitch - RUNG_TO_DIFF)
    high_rung = (spans[0][0], (top_leg - 1) * pitch + UNIT_W + RUNG_TO_DIFF,
                 bar_left + 0.45, top_leg * pitch - RUNG_TO_GATE)
    for left, right in spans:
        rect(cell, POLY, left, low_rung[1], right, high_rung[3])
    for rung in (low_rung, high_rung):
        rect(cell, POLY, *rung)
        contact = poly_contact(cell, bar_left + 0.165, (rung[1] + rung[3] - LICON_SIZE) / 2)
        via_stack(cell, contact, LI, MET1)

    irep_bar = rect(cell, MET1, bar_left, low_rung[1], bar_left + 0.5, high_rung[3])
    vref_bar = rect(cell, MET1, -2.6, pitch, -2.1, top_leg * pitch + UNIT_W)

    # replica legs from IREP to VREF, Mf from OUT to IN on met2 over the bars
    for index, role in enumerate(LEGS):
        if role == "dummy":
            continue
        _, contacts, _ = rows[index]
        left = via_stack(cell, grow(contacts[0], -LI_AROUND_LICON), LI, MET1)[MET1]
        right = via_stack(cell, grow(contacts[UNITS], -LI_AROUND_LICON), LI, MET1)[MET1]
        if role == "replica":
            rect(cell, MET1, vref_bar[2] - 0.01, left[1], left[2], left[3])
            rect(cell, MET1, right[0], right[1], irep_bar[0] + 0.01, right[3])
            continue
        centre = index * pitch + UNIT_W / 2
        out_via = via_stack(cell, (length + 0.15, centre - 0.075, length + 0.3, centre + 0.075), MET1, MET2)
        in_via = via_stack(cell, (-0.45, centre - 0.075, -0.3, centre + 0.075), MET1, MET2)
        rect(cell, MET1, right[0], right[1], out_via[MET1][2], right[3])
        rect(cell, MET1, in_via[MET1][0], left[1], left[2], left[3])
        out_wire = rect(cell, MET2, out_via[MET2][0], centre - 0.2, length + 3.2, centre + 0.2)
        in_wire = rect(cell, MET2, -3.6, centre - 0.2, in_via[MET2][2], centre + 0.2)
        label(cell, "OUT", MET2, out_wire[2] - 0.2, centre)
        label(cell, "IN", MET2, in_wire[0] + 0.2, centre)

    ring = tap_ring(cell, (-1.0, -1.2, irep_bar[2] + 0.4, top_leg * pitch + UNIT_W + 1.2), 0.5)

    # dummy legs: gate, source and drain all on VSS, so LVS drops them
    bottom = (spans[0][0], -RUNG_TO_DIFF - RUNG, spans[-1][1], -RUNG_TO_DIFF)
    edge = top_leg * pitch + UNIT_W + RUNG_TO_DIFF
    top = (spans[0][0], edge, spans[-1][1], edge + RUNG)
    straps = [(ring[0], ring[1], length, UNIT_W + 0.08), (ring[0], top_leg * pitch - 0.08, length, ring[3])]
    for rung, strap in zip((bottom, top), straps):
        rect(cell, POLY, *rung)
        for left, right in spans:
            poly_contact(cell, (left + right - LICON_SIZE) / 2, (rung[1] + rung[3] - LICON_SIZE) / 2)
        rect(cell, LI, *strap)

    via_stack(cell, (1.0, ring[1] + 0.165, 3.0, ring[1] + 0.335), LI, MET1)
    label(cell, "VSS", MET1, 2.0, ring[1] + 0.25)
    label(cell, "IREP", MET1, (irep_bar[0] + irep_bar[2]) / 2, irep_bar[1] + 0.2)
    label(cell, "VREF", MET1, (vref_bar[0] + vref_bar[2]) / 2, vref_bar[1] + 0.2)
    write(cell)


# kahu_cf

CF_UNIT = 2.09
CF_NETS = {"M": "OUT", "0": "B0", "1": "B1", "2": "B2"}

# units by row from the top, M for the main plate and 0 to 2 for the trim bits
CF_ARRAY = [
    "MMMM.",
    "M2M2M",
    "M101M",
    "M2M2M",
    ".MMMM",
]

# IN runs on met4 in three wide gaps, each unit's via3 facing its own line.
# The gaps are wide because Magic couples a met4 line to met3 plates up to
# 8 um away, and every fF between IN and a bottom plate counts in cf_error.
IN_GAP = 5.0
COLUMN_GAPS = [IN_GAP, MIM_SPACE, IN_GAP, MIM_SPACE]
IN_SIDES = [1, -1, 1, -1, 1]
IN_WIDTH = 0.3
ROW_GAP = 1.9
BAR_GAP = 3.0

# Bottom plates reach met2 lines under their column through a via2 tab under
# the plate. Magic grows via2 by 0.04, so the tab keeps 0.15 from the capm.
TAB_TO_CAPM = 0.15
LINE_WIDTH = 0.37
BUS_WIDTH, BUS_PITCH, BUS_GAP = 0.5, 0.9, 1.5
BUS_ORDER = ["OUT", "B2", "B1", "B0"]


def feedback_capacitor():
    cell = gdstk.Cell("kahu_cf")
    lefts = [0.0]
    for gap in COLUMN_GAPS:
        lefts.append(lefts[-1] + CF_UNIT + gap)
    in_lines = []
    for column, toward in enumerate(IN_SIDES):
        edge = lefts[column] + CF_UNIT if toward > 0 else lefts[column]
        in_lines.append(snap(edge + toward * IN_GAP / 2))

    # units, each with its own plates
    pitch = CF_UNIT + ROW_GAP
    stubs, tabs = [], []
    for index, letters in enumerate(CF_ARRAY):
        y = (len(CF_ARRAY) - 1 - index) * pitch
        for column, letter in enumerate(letters):
            if letter in CF_NETS:
                _, _, top = mim(cell, lefts[column], y, CF_UNIT, IN_SIDES[column])
                stubs.append((in_lines[column], top))
                tabs.append((column, CF_NETS[letter], y - TAB_TO_CAPM))

    # met2 line positions, spread across each column
    present = {(column, net) for column, net, _ in tabs}
    slots = {}
    for column in range(len(lefts)):
        nets = [net for net in BUS_ORDER if (column, net) in present]
        for index, net in enumerate(nets):
            slots[column, net] = snap(lefts[column] + CF_UNIT * (index + 0.5) / len(nets))

    # one met3 bus a net under the array
    buses = {}
    for index, net in enumerate(BUS_ORDER):
        high = -BUS_GAP - index * BUS_PITCH
        xs = [x for (_, name), x in slots.items() if name == net]
        buses[net] = rect(cell, MET3, min(xs) - BUS_WIDTH, high - BUS_WIDTH, max(xs) + BUS_WIDTH, high)

    # tabs, met2 lines and their vias onto the buses
    size = CUTS[VIA2][0]
    reach = {}
    for column, net, y in tabs:
        x = slots[column, net]
        via_stack(cell, (x - size / 2, y - size, x + size / 2, y), MET2, MET3)
        reach[column, net] = max(reach.get((column, net), y), y)
    for (column, net), high in reach.items():
        x, bus = slots[column, net], buses[net]
        middle = (bus[1] + bus[3]) / 2
        via_stack(cell, (x - size / 2, middle - size / 2, x + size / 2, middle + size / 2), MET2, MET3)
        rect(cell, MET2, x - LINE_WIDTH / 2, bus[1], x + LINE_WIDTH / 2, high)

    # IN: stubs to the lines, and a bar above the array that joins them
    bar_bottom = (len(CF_ARRAY) - 1) * pitch + CF_UNIT + BAR_GAP
    for line, top in stubs:
        rect(cell, MET4, min(line - IN_WIDTH / 2, top[0]), top[1], max(line + IN_WIDTH / 2, top[2]), top[3])
    for line in sorted(set(in_lines)):
        lowest = min(top[1] for own, top in stubs if own == line)
        rect(cell, MET4, line - IN_WIDTH / 2, lowest, line + IN_WIDTH / 2, bar_bottom)
    bar = rect(cell, MET4, min(in_lines) - IN_WIDTH / 2, bar_bottom, max(in_lines) + IN_WIDTH / 2,
               bar_bottom + IN_WIDTH)

    label(cell, "IN", MET4, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    for net, bus in buses.items():
        label(cell, net, MET3, (bus[0] + bus[2]) / 2, (bus[1] + bus[3]) / 2)
    write(cell)


# kahu_stage1

ROW_END = DIFF_AROUND_LICON + LICON_SIZE + LICON_TO_GATE
FINGER_GAP = 2 * LICON_TO_GATE + LICON_SIZE
ISLAND_SPACE = 0.27
TAP_WIDTH = 0.5
RING_GAP = 1.5
WELL_AROUND_TAP = 0.18
GUARD_GAP = 0.5
BLOCK_SPACE = 0.5
CHANNEL_GAP = 0.6
PAD = LICON_SIZE / 2 + LI_AROUND_LICON
STUB = LICON_SIZE / 2 + CUTS[MCON][5]

# gate straps, as distances out from the diffusion edge
STRAP = (0.1, 0.55)
GATE_LICON = 0.3
GATE_LI = (0.22, 0.55)
ZONE = 0.75

# The pair's gate nets run on metal at both edges of each row: one net on a met1 bus in the inner band, the other on
# a met2 bus in the outer band, swapped at the other edge so that INP and INN are drawn alike.
INNER_BUS = (0.75, 1.15)
OUTER_BUS = (1.5, 1.9)
PAIR_ZONE = 2.1

# source and drain buses over the fingers, and the trunks beside the blocks
BUS_MARGIN, BUS_SPACE, BUS_MAX = 0.2, 0.4, 2.0
FEEDER = 0.4
TRUNK_WIDTH, TRUNK_PITCH, SUPPLY_TRUNK_WIDTH = 1.0, 1.5, 2.0

# The input pair's n-well sits on its own tail. On VDD, body effect would move the tail with the supply, and the
# pair's gate capacitance would couple that into IN.
INPUT_WELL = "TAIL"


@dataclass
class Row:
    width: float
    length: float
    pattern: str
    devices: dict
    islands: bool = False
    dummies: bool = True
    exit: int = -1
    lvt: bool = False

    @property
    def split(self):
        return len({gate for _, gate, _ in self.devices.values()}) > 1

    @property
    def zone(self):
        return PAIR_ZONE if self.split else ZONE

    @property
    def length_drawn(self):
        if self.islands:
            island = 2 * ROW_END + 2 * self.length + FINGER_GAP
            count = len(self.pattern) + (2 if self.dummies else 0)
            return count * (island + ISLAND_SPACE) - ISLAND_SPACE
        gates = 2 * len(self.pattern) + (2 if self.dummies else 0)
        return 2 * ROW_END + gates * self.length + (gates - 1) * FINGER_GAP


# devices as (source, gate, drain)
SINKS = {"A": ("VSS", "VBN", "FOLDP"), "B": ("VSS", "VBN", "FOLDN")}
NMOS_CASCODES = {"A": ("FOLDP", "VBNC", "MIRROR"), "B": ("FOLDN", "VBNC", "OUT")}
PAIR = {"A": ("TAIL", "INP", "FOLDP"), "B": ("TAIL", "INN", "FOLDN")}
PMOS_CASCODES = {"A": ("TOPP", "VBPC", "MIRROR"), "B": ("TOPN", "VBPC", "OUT")}
TOPS = {"A": ("VDD", "MIRROR", "TOPP"), "B": ("VDD", "MIRROR", "TOPN")}
TAIL_CASCODE = {"A": ("TAILC", "VBPC", "TAIL")}
TAIL_SOURCE = {"A": ("VDD", "VBP", "TAILC")}

# Sinks 2 x 830/12 in 32 fingers a side, ABBA and BAAB rows in turn, so both centroids meet in x and in y.
NMOS_ROWS = [Row(25.94, 12, "ABBA" if row % 2 == 0 else "BAAB", SINKS) for row in range(8)] + [
    Row(16, 2, "ABBA", NMOS_CASCODES, islands=True),
]
PAIR_ROWS = [
    Row(20, 0.5, "ABBA" * 9, PAIR, lvt=True),
    Row(20, 0.5, "BAAB" * 9, PAIR, lvt=True),
]
LOAD_ROWS = [
    Row(10, 0.5, "ABBA" * 3, PMOS_CASCODES, islands=True, lvt=True),
    # Wide fingers where the rows allow them, as each finger is one more device in every simulation.
    Row(16, 4, "ABBA", TOPS, exit=1, lvt=True),
    Row(16, 4, "BAAB", TOPS, exit=1, lvt=True),
    Row(15, 0.5, "A" * 28, TAIL_CASCODE, dummies=False, lvt=True),
    # The tail takes wide fingers, because the kit's models do not treat a narrow finger as a slice of a wide device.
    Row(25, 2, "A" * 14, TAIL_SOURCE, dummies=False),
    Row(25, 2, "A" * 14, TAIL_SOURCE, dummies=False),
]
STAGE_LENGTH = max(row.length_drawn for row in NMOS_ROWS + PAIR_ROWS + LOAD_ROWS)


def beyond(edge, sign, near, far):
    """The span from near to far outside a diffusion edge, sign 1 above it and -1 below."""
    return (edge + near, edge + far) if sign > 0 else (edge - far, edge - near)


def across(cell, layer, left, right, span):
    return rect(cell, layer, left, span[0], right, span[1])


class Channels:
    """Vertical met3 trunks beside the blocks, and the horizontal wires that reach them.

    A trunk is named by its net, with < or > after it where the net has a trunk on each side.
    """

    def __init__(self, columns):
        self.columns = columns
        self.feeders = []

    def feed(self, trunk, layer, band, start):
        self.feeders.append((trunk, layer, band, start))

    def draw(self, cell):
        extents = {}
        for trunk, layer, (bottom, top), start in self.feeders:
            left, right = self.columns[trunk]
            rect(cell, layer, min(start, left), bottom, max(start, right), top)
            via_stack(cell, (left + 0.1, bottom + 0.1, right - 0.1, top - 0.1), layer, MET3)
            low, high = extents.get(trunk, (bottom, top))
            extents[trunk] = (min(low, bottom), max(high, top))
        for trunk, (bottom, top) in extents.items():
            rect(cell, MET3, self.columns[trunk][0], bottom, self.columns[trunk][1], top)
        return extents


def bus_bands(y, width, nets):
    size = min(BUS_MAX, (width - 2 * BUS_MARGIN - (len(nets) - 1) * BUS_SPACE) / len(nets))
    start = y + (width - len(nets) * size - (len(nets) - 1) * BUS_SPACE) / 2
    return {net: (snap(start + index * (size + BUS_SPACE)), snap(start + index * (size + BUS_SPACE) + size))
            for index, net in enumerate(nets)}


def tie_gate(cell, span, column, edge, sign):
    """A dummy gate contacted beside the diffusion and joined on li to the contact column next to it."""
    centre = (span[0] + span[1]) / 2
    low = beyond(edge, sign, GATE_LICON, GATE_LICON + LICON_SIZE)[0]
    across(cell, POLY, span[0], span[1], beyond(edge, sign, 0.0, STRAP[1]))
    poly_contact(cell, centre - LICON_SIZE / 2, low)
    pad = beyond(edge, sign, *GATE_LI)
    reach = (column[3] - 0.1, pad[1]) if sign > 0 else (pad[0], column[1] + 0.1)
    across(cell, LI, column[0], column[2], reach)
    across(cell, LI, min(column[0], centre - PAD), max(column[2], centre + PAD), pad)


def stage_row(cell, y, row, implant, channels):
    """One row of two-finger units from x = 0, with dummies at both ends, gate straps at both ends and its buses."""
    columns, units = [], []
    if row.islands:
        island = 2 * ROW_END + 2 * row.length + FINGER_GAP
        letters = (["dummy"] if row.dummies else []) + list(row.pattern) + (["dummy"] if row.dummies else [])
        for index, letter in enumerate(letters):
            spans, contacts, _ = mos_row(cell, index * (island + ISLAND_SPACE), y, row.width, row.length, 2,
                                         [True] * 3, implant)
            if letter == "dummy":
                # every terminal on the body, joined on li to the tap strip below the row
                left, right = contacts[0][0], contacts[2][2]
                rect(cell, LI, left, y - ZONE - 0.05, right, contacts[0][1] + 0.1)
                for span in spans:
                    tie_gate(cell, span, contacts[0], y, -1)
                continue
            source, _, drain = row.devices[letter]
            columns += [(contacts[0], source), (contacts[1], drain), (contacts[2], source)]
            units.append((letter, spans[0], spans[1]))
        # one implant over the row, as the gaps between islands are narrower than its spacing rule
        rect(cell, implant, *grow((0.0, y, row.length_drawn, y + row.width), IMPLANT_AROUND_DIFF))
    else:
        ends = 1 if row.dummies else 0
        gates = 2 * len(row.pattern) + 2 * ends
        spans, contacts, _ = mos_row(cell, 0.0, y, row.width, row.length, gates, [True] * (gates + 1), implant)
        (source,) = {row.devices[letter][0] for letter in row.pattern}
        nets = [source] * (gates + 1)
        for index, letter in enumerate(row.pattern):
            nets[ends + 2 * index + 1] = row.devices[letter][2]
            units.append((letter, spans[ends + 2 * index], spans[ends + 2 * index + 1]))
        columns = [(contacts[position], net) for position, net in enumerate(nets)]
        if row.dummies:
            # dummy gates on the source beside them, at both edges
            for edge, sign in ((y, -1), (y + row.width, 1)):
                tie_gate(cell, spans[0], contacts[0], edge, sign)
                tie_gate(cell, spans[-1], contacts[gates], edge, sign)

    # sources and drains: met1 on every contact column, met2 buses over the fingers
    order = []
    for _, net in columns:
        if net not in order:
            order.append(net)
    bands = bus_bands(y, row.width, order)
    starts = {}
    for box, net in columns:
        filled = grow(box, -LI_AROUND_LICON)
        via_stack(cell, filled, LI, MET1)
        bottom, top = bands[net]
        via_stack(cell, (filled[0], bottom + 0.1, filled[2], top - 0.1), MET1, MET2)
        starts.setdefault(net, filled[0] - 0.1)
    for net, band in bands.items():
        channels.feed(net, MET2, band, starts[net])

    # gates, strapped at both ends
    for edge, sign in ((y, -1), (y + row.width, 1)):
        if row.split:
            strap_pair(cell, edge, sign, row, units, channels)
        else:
            strap_shared(cell, edge, sign, row, units, channels)


def strap_shared(cell, edge, sign, row, units, channels):
    """One poly bar over every gate, contacted above each drain, li along the contacts and met1 to the trunk from the
    end unit."""
    across(cell, POLY, units[0][1][0], units[-1][2][1], beyond(edge, sign, *STRAP))
    low = beyond(edge, sign, GATE_LICON, GATE_LICON + LICON_SIZE)[0]
    centres = [(first[0] + second[1]) / 2 for _, first, second in units]
    for centre in centres:
        poly_contact(cell, centre - LICON_SIZE / 2, low)
    across(cell, LI, centres[0] - PAD, centres[-1] + PAD, beyond(edge, sign, *GATE_LI))
    end = centres[0] if row.exit < 0 else centres[-1]
    via_stack(cell, (end - LICON_SIZE / 2, low, end + LICON_SIZE / 2, low + LICON_SIZE), LI, MET1)
    middle = low + LICON_SIZE / 2
    channels.feed(row.devices[row.pattern[0]][1], MET1, (middle - FEEDER / 2, middle + FEEDER / 2), end)


def strap_pair(cell, edge, sign, row, units, channels):
    """Pair gates: a poly loop around each unit's drain, contacted above it, and both gate nets on metal buses that
    run the row's length to a trunk on each side."""
    low = beyond(edge, sign, GATE_LICON, GATE_LICON + LICON_SIZE)[0]
    inner_net, outer_net = ("A", "B") if sign > 0 else ("B", "A")
    inner = beyond(edge, sign, *INNER_BUS)
    outer = beyond(edge, sign, *OUTER_BUS)
    for letter, first, second in units:
        centre = (first[0] + second[1]) / 2
        across(cell, POLY, first[0], second[1], beyond(edge, sign, *STRAP))
        contact = poly_contact(cell, centre - LICON_SIZE / 2, low)
        if letter == inner_net:
            via_stack(cell, contact, LI, MET1)
            reach = (contact[1] - CUTS[MCON][5], inner[0] + 0.05) if sign > 0 else (inner[1] - 0.05, contact[3] + CUTS[MCON][5])
            across(cell, MET1, centre - STUB, centre + STUB, reach)
        else:
            reach = (contact[1] - LI_AROUND_LICON, outer[1]) if sign > 0 else (outer[0], contact[3] + LI_AROUND_LICON)
            across(cell, LI, centre - PAD, centre + PAD, reach)
            middle = (outer[0] + outer[1]) / 2
            via_stack(cell, (centre - LICON_SIZE / 2, middle - LICON_SIZE / 2, centre + LICON_SIZE / 2,
                             middle + LICON_SIZE / 2), LI, MET2)

    for letter, band, layer in ((inner_net, inner, MET1), (outer_net, outer, MET2)):
        net = row.devices[letter][1]
        channels.feed(net + "<", layer, band, row.length_drawn)
        channels.feed(net + ">", layer, band, 0.0)


def stage_block(cell, y, rows, net, implant, channels, well=False):
    """Rows stacked from y between tap strips inside a tap ring on net; returns the ring's outer box."""
    tap_implant = NSDM if implant == PSDM else PSDM
    left, right = -RING_GAP, STAGE_LENGTH + RING_GAP
    bottom = y + TAP_WIDTH
    cursor = bottom
    strips = []
    for index, row in enumerate(rows):
        if index:
            strips.append(tap_strip(cell, (left, cursor, right, cursor + TAP_WIDTH), tap_implant))
            cursor += TAP_WIDTH
        if row.lvt:
            rect(cell, LVTN, left + 0.3, cursor, row.length_drawn + 1.2, cursor + 2 * row.zone + row.width)
        cursor += row.zone
        stage_row(cell, cursor, row, implant, channels)
        cursor += row.width + row.zone
    ring = tap_ring(cell, (left, bottom, right, cursor), TAP_WIDTH, tap_implant)
    if well:
        rect(cell, NWELL, *grow(ring, WELL_AROUND_TAP))

    # ring and strips reach their trunk from the ring's right side
    for strip in [(left, ring[1], right, bottom)] + strips + [(left, cursor, right, ring[3])]:
        tap_feed(cell, strip, right, net, channels)
    return ring


def tap_feed(cell, strip, right, net, channels):
    middle = (strip[1] + strip[3]) / 2
    inset = right + (TAP_WIDTH - LICON_SIZE) / 2
    contact = (inset, middle - LICON_SIZE / 2, inset + LICON_SIZE, middle + LICON_SIZE / 2)
    via_stack(cell, contact, LI, MET1)
    channels.feed(net, MET1, (middle - FEEDER / 2, middle + FEEDER / 2), right + TAP_WIDTH / 2)


def first_stage():
    cell = gdstk.Cell("kahu_stage1")
    guard = WELL_AROUND_TAP + GUARD_GAP + TAP_WIDTH
    right = STAGE_LENGTH + RING_GAP + TAP_WIDTH + guard + CHANNEL_GAP
    left = -RING_GAP - TAP_WIDTH - guard - CHANNEL_GAP

    # Lanes on the right are mirrored about OUT, so both folding nodes and both pair drains sit alike beside it.
    lanes = [["INP>"], ["INN>"], ["FOLDP", "TOPP"], ["MIRROR", "TAILC"], ["OUT"], ["TAIL"], ["FOLDN", "TOPN"]]
    columns = {trunk: (right + index * TRUNK_PITCH, right + index * TRUNK_PITCH + TRUNK_WIDTH)
               for index, trunks in enumerate(lanes) for trunk in trunks}
    supply = right + len(lanes) * TRUNK_PITCH
    columns.update({net: (supply, supply + SUPPLY_TRUNK_WIDTH) for net in ("VSS", "VDD")})
    for index, trunks in enumerate([["INP<"], ["INN<"], ["VBN", "VBNC", "VBPC", "VBP"]]):
        columns.update({trunk: (left - TRUNK_WIDTH - index * TRUNK_PITCH, left - index * TRUNK_PITCH)
                        for trunk in trunks})
    channels = Channels(columns)

    nmos = stage_block(cell, 0.0, NMOS_ROWS, "VSS", NSDM, channels)

    # The pair's well sits inside a closed p+ guard ring on VSS.
    pair_bottom = nmos[3] + BLOCK_SPACE + TAP_WIDTH + GUARD_GAP + WELL_AROUND_TAP
    pair = stage_block(cell, pair_bottom, PAIR_ROWS, INPUT_WELL, PSDM, channels, well=True)
    guard_ring = tap_ring(cell, grow(pair, WELL_AROUND_TAP + GUARD_GAP), TAP_WIDTH)
    for side in ((guard_ring[0], guard_ring[1], guard_ring[2], guard_ring[1] + TAP_WIDTH),
                 (guard_ring[0], guard_ring[3] - TAP_WIDTH, guard_ring[2], guard_ring[3])):
        tap_feed(cell, side, guard_ring[2] - TAP_WIDTH, "VSS", channels)
    # One p+ implant over the gap between the guard ring and the NMOS block's ring, both on VSS.
    rect(cell, PSDM, guard_ring[0] - IMPLANT_AROUND_DIFF, nmos[3], guard_ring[2] + IMPLANT_AROUND_DIFF, guard_ring[1])

    stage_block(cell, guard_ring[3] + GUARD_GAP + WELL_AROUND_TAP, LOAD_ROWS, "VDD", PSDM, channels, well=True)
    extents = channels.draw(cell)

    for net in ("VDD", "VSS", "INP", "INN", "OUT", "VBP", "VBPC", "VBN", "VBNC"):
        trunk = net + "<" if net in ("INP", "INN") else net
        bottom, top = extents[trunk]
        label(cell, net, MET3, sum(columns[trunk]) / 2, (bottom + top) / 2)
    write(cell)


if __name__ == "__main__":
    feedback()
    feedback_capacitor()
    first_stage()
