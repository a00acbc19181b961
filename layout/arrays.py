# ----------------------------------------------------------------------------
# arrays.py   mirrored transistor rows of the Orcette core
# ----------------------------------------------------------------------------
import math

import gdstk

GRID = 0.005

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)

# Cuts as (layer, size, space)
LICON_CUT = (LICON, 0.17, 0.17)
MCON_CUT = (MCON, 0.17, 0.19)
VIA1_CUT = (VIA1, 0.15, 0.17)
VIA2_CUT = (VIA2, 0.20, 0.20)

# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------
FINGER = 2.0            # finger width, the height of every diffusion strip
DUMMY_FINGERS = 2
STRIP = 0.28            # source or drain between two gates
END_STRIP = 0.29        # source at the end of an island
ISLAND_GAP = 0.32
ENDCAP = 0.13
IMPLANT = 0.125         # nsdm and psdm around diffusion and tap
TAP_WIDTH = 0.40
RING_CLEARANCE = 0.80   # ring tap to the nearest island
FINGER_METAL = 0.26     # met1 on each source and drain
SOURCE_PAD = 0.30
LINK = 0.50             # met2 from a stage-1 gate bus up to its top strap
LINK_CLEARANCE = 0.145  # island edge to a link
OUTER_GAP = 1.00        # stage-1 dummy to its half, room for the outer link
TAB = 2.0
EDGE = 0.6


def above(heights):
    """The same band mirrored to the top of the diffusion."""
    return (round(FINGER - heights[1], 3), round(FINGER - heights[0], 3))


# Heights from the bottom of the diffusion, as (low, high)
POLY_BAR = (-0.84, -0.17)
BAR_CUTS = (-0.76, -0.25)
BAR_METAL = (-0.79, -0.22)
NPC_BAND = (-0.86, -0.15)
STRIP_LI = (-0.015, 2.015)
GATE_BUS = (-2.60, -0.22)
SOURCE_STRAP = (0.00, 2.00)
SOURCE_RAIL = (-0.30, 2.30)
RING_LOW = (-1.45, -1.05)
RING_HIGH = (2.65, 3.05)
DRAIN_BUS = (3.40, 5.40)

# Stage 1 has a second gate bar above the diffusion, so its drains rise on
# met2 across the top strap and its ring and drain bus sit higher.
TOP_BAR = above(POLY_BAR)
TOP_CUTS = above(BAR_CUTS)
TOP_NPC = above(NPC_BAND)
TOP_STRAP = (2.22, 3.10)
RING_TOP = (3.25, 3.65)
DRAIN_BUS_TOP = (3.95, 5.95)
GATE_LIFT = 2.65        # lowest met3 of a gate link, clear of the source rail

# Replica bands below stage 1
REPLICA_FINGERS = 24
INNER_GAP = 1.20        # replica dummy to each half
REP_BAND = (-2.20, -1.55)
SRC_BAND = (-3.40, -2.75)
TAB_BOTTOM = -4.00
REP_TAB = 0.40          # half width of the rep tab on the axis
SRC_TAB = (0.70, 1.30)  # src tabs on each side of it

# Enclosures of via1 and via2, the larger of each rule pair except on the
# sides of a finger, where met1 is just wide enough for the smaller
ENCLOSE_VIA1 = 0.085
ENCLOSE_VIA1_SIDE = 0.055
ENCLOSE_VIA2_M2 = 0.085
ENCLOSE_VIA2_M3 = 0.065


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def floor_grid(value):
    return math.floor(value / GRID + 1e-6) * GRID


def box(cell, layer, x0, y0, x1, y1):
    rect = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(rect[:2], rect[2:], layer=layer[0], datatype=layer[1]))
    return rect


def cuts(cell, cut, x0, y0, x1, y1):
    """Fill a window (already shrunk by the enclosures) with a centred array
    of cuts and return the array's extent."""
    layer, size, space = cut
    pitch = size + space
    nx = int((x1 - x0 + space) / pitch + 1e-6)
    ny = int((y1 - y0 + space) / pitch + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a cut of layer {layer} in {x0, y0, x1, y1}")
    left = x0 + floor_grid((x1 - x0 - nx * pitch + space) / 2)
    bottom = y0 + floor_grid((y1 - y0 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * pitch
            y = bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)
    return (left, bottom, left + nx * pitch - space, bottom + ny * pitch - space)


def via1(cell, x0, y0, x1, y1, side=ENCLOSE_VIA1):
    """Via1 array joining met1 and met2 that both cover the rectangle."""
    return cuts(cell, VIA1_CUT, x0 + side, y0 + ENCLOSE_VIA1,
                x1 - side, y1 - ENCLOSE_VIA1)


def via2(cell, x0, y0, x1, y1):
    """Via2 array joining met2 and met3 that both cover the rectangle."""
    margin = max(ENCLOSE_VIA2_M2, ENCLOSE_VIA2_M3)
    return cuts(cell, VIA2_CUT, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


def mirror(rect):
    return (-rect[2], rect[1], -rect[0], rect[3])


# ----------------------------------------------------------------------------
# Islands, bars and fingers
# ----------------------------------------------------------------------------
def island(cell, x, fingers, length, right_end=END_STRIP, poly_top=FINGER + ENDCAP):
    """Diffusion from x with its gate fingers and contacted strips. Returns
    strip centres, gate left edges and the right edge of the diffusion."""
    width = END_STRIP + fingers * length + (fingers - 1) * STRIP + right_end
    box(cell, DIFF, x, 0, x + width, FINGER)
    strips = [x + END_STRIP / 2]
    gates = []
    edge = x + END_STRIP
    for finger in range(fingers):
        gates.append(edge)
        box(cell, POLY, edge, POLY_BAR[0], edge + length, poly_top)
        edge += length
        if finger < fingers - 1:
            strips.append(edge + STRIP / 2)
            edge += STRIP
        else:
            strips.append(edge + right_end / 2)

    for centre in strips:
        cuts(cell, LICON_CUT, centre - 0.085, 0.06, centre + 0.085, FINGER - 0.06)
        box(cell, LI, centre - 0.085, STRIP_LI[0], centre + 0.085, STRIP_LI[1])
        cuts(cell, MCON_CUT, centre - 0.085, 0.10, centre + 0.085, FINGER - 0.10)
    return strips, gates, x + width


def bar(cell, x0, x1, poly, contacts, metal=None):
    """Poly bar across gate fingers with two rows of contacts and li; met1
    over it where metal gives its band. Returns the met1, else the li."""
    box(cell, POLY, x0, poly[0], x1, poly[1])
    left, _, right, _ = cuts(cell, LICON_CUT, x0 + 0.05, contacts[0], x1 - 0.05, contacts[1])
    li = box(cell, LI, left - 0.08, contacts[0], right + 0.08, contacts[1])
    if metal is None:
        return li
    cuts(cell, MCON_CUT, li[0] + 0.06, li[1], li[2] - 0.06, li[3])
    return box(cell, MET1, li[0], metal[0], li[2], metal[1])


def finger_metal(cell, centre, y0, y1):
    return box(cell, MET1, centre - FINGER_METAL / 2, y0, centre + FINGER_METAL / 2, y1)


def finger_via(cell, centre, y0, y1):
    return via1(cell, centre - FINGER_METAL / 2, y0, centre + FINGER_METAL / 2, y1,
                ENCLOSE_VIA1_SIDE)


def source_pads(cell, sources, rail):
    """Met1, via1, met2 and via2 from each source strip up to the met3 rail."""
    for centre in sources:
        finger_metal(cell, centre, 0, FINGER)
        finger_via(cell, centre, 0, FINGER)
        pad = box(cell, MET2, centre - SOURCE_PAD / 2, SOURCE_STRAP[0],
                  centre + SOURCE_PAD / 2, SOURCE_STRAP[1])
        x0, y0, x1, y1 = overlap(pad, rail)
        cuts(cell, VIA2_CUT, x0 + 0.05, y0 + ENCLOSE_VIA2_M2, x1 - 0.05, y1 - ENCLOSE_VIA2_M2)


def dummy(cell, right, length, ring_metal):
    """A dummy island ending at right, gate, source and drain tied to the
    ring's met1. Returns its left edge."""
    width = 2 * END_STRIP + DUMMY_FINGERS * length + (DUMMY_FINGERS - 1) * STRIP
    strips, gates, _ = island(cell, right - width, DUMMY_FINGERS, length)
    bar(cell, gates[0], gates[-1] + length, POLY_BAR, BAR_CUTS, BAR_METAL)
    box(cell, MET1, ring_metal, BAR_METAL[0], strips[-1] + FINGER_METAL / 2, FINGER)
    return right - width


def dummy_width(length):
    return 2 * END_STRIP + DUMMY_FINGERS * length + (DUMMY_FINGERS - 1) * STRIP


# ----------------------------------------------------------------------------
# Ring, the left half of it
# ----------------------------------------------------------------------------
def half_ring(cell, x, low, high):
    """P+ ring from x to the axis between the bands low and high, with li all
    round and met1 on the side. The mirrored half closes it. Returns the met1
    of the side."""
    y0, y1 = low[0], high[1]
    sides = [(x, y0, 0, low[1]), (x, high[0], 0, y1), (x, y0, x + TAP_WIDTH, y1)]
    for side in sides:
        box(cell, TAP, *side)
        box(cell, LI, *side)
        box(cell, PSDM, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
    inset = (TAP_WIDTH - 0.17) / 2
    for y in (y0, high[0]):
        cuts(cell, LICON_CUT, x + 0.5, y + inset, -0.085, y + TAP_WIDTH - inset)
    cuts(cell, LICON_CUT, x + inset, y0 + 0.5, x + TAP_WIDTH - inset, y1 - 0.5)
    cuts(cell, MCON_CUT, x + inset, y0 + 0.5, x + TAP_WIDTH - inset, y1 - 0.5)
    return box(cell, MET1, x - 0.1, y0, x + TAP_WIDTH + 0.1, y1)


def side_vss(cell, metal, edge):
    """Met2 over the ring's side, out to the cell's edge."""
    pad = box(cell, MET2, edge, metal[1], metal[2], metal[3])
    via1(cell, *metal)
    return pad


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
class Half:
    """The p half of a pair row, drawn left of the axis in a cell of its own
    that the row places twice, the second time mirrored."""

    def __init__(self, lib, name, fingers, length, right, right_end, gate_top, dummy_gap,
                 ring_high):
        self.cell = lib.new_cell(f"{name}_half")
        top = TOP_BAR[1] if gate_top else FINGER + ENDCAP
        self.strips, self.gates, _ = island(self.cell, right - self.width(fingers, length, right_end),
                                            fingers, length, right_end, top)
        self.length = length
        self.left = self.strips[0] - END_STRIP / 2
        self.right = right
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]
        self.bar = bar(self.cell, self.gates[0], self.gates[-1] + length, POLY_BAR, BAR_CUTS,
                       BAR_METAL)
        if gate_top:
            self.top = bar(self.cell, self.gates[0], self.gates[-1] + length, TOP_BAR,
                           TOP_CUTS, TOP_STRAP)

        # Dummy, ring and the cell's edge
        ring = self.left - dummy_gap - dummy_width(length) - RING_CLEARANCE - TAP_WIDTH
        dummy_left = dummy(self.cell, self.left - dummy_gap, length, ring - 0.1)
        self.ring_metal = half_ring(self.cell, ring, RING_LOW, ring_high)
        self.edge = ring - EDGE
        box(self.cell, NSDM, dummy_left - IMPLANT, -IMPLANT, 0, FINGER + IMPLANT)
        box(self.cell, NPC, dummy_left + END_STRIP - 0.05, NPC_BAND[0], 0, NPC_BAND[1])
        if gate_top:
            box(self.cell, NPC, self.gates[0] - 0.05, TOP_NPC[0], 0, TOP_NPC[1])
        self.vss = side_vss(self.cell, self.ring_metal, self.edge)

    @staticmethod
    def width(fingers, length, right_end):
        return END_STRIP + fingers * length + (fingers - 1) * STRIP + right_end

    def gate_bus(self, x0, x1):
        bus = box(self.cell, MET2, x0, GATE_BUS[0], x1, GATE_BUS[1])
        via1(self.cell, *overlap(bus, self.bar))
        return bus

    def drain_bus(self, heights, risers):
        """Drain bus over the drains. risers puts each drain on met2 from the
        diffusion up, else on met1 up to the bus."""
        x0 = self.drains[0] - FINGER_METAL / 2
        x1 = self.drains[-1] + FINGER_METAL / 2
        bus = box(self.cell, MET2, x0, heights[0], x1, heights[1])
        for centre in self.drains:
            if risers:
                finger_metal(self.cell, centre, 0, FINGER)
                finger_via(self.cell, centre, 0, FINGER)
                box(self.cell, MET2, centre - FINGER_METAL / 2, 0, centre + FINGER_METAL / 2,
                    heights[0])
            else:
                finger_metal(self.cell, centre, 0, heights[1])
                finger_via(self.cell, centre, heights[0], heights[1])
        return bus

    def place(self, row):
        row.add(gdstk.Reference(self.cell))
        row.add(gdstk.Reference(self.cell, rotation=math.pi, x_reflection=True))


def pins_of(half_pins, shared=()):
    """Pins of both halves: the p half's as given under (p net, n net), the
    n half's mirrored; shared nets keep one name."""
    pins = {}
    for key, shapes in half_pins.items():
        p, n = (key, key) if isinstance(key, str) else key
        pins.setdefault(p, []).extend(shapes)
        pins.setdefault(n, []).extend((*layer, mirror(rect)) for *layer, rect in shapes)
    return pins


# ----------------------------------------------------------------------------
# Stage 1 and the replica
# ----------------------------------------------------------------------------
# Each side is one island of 78 fingers. The replica, four units in one
# island, sits on the axis between them, so that its centroid is the common
# centroid of the two sides.
STAGE1_FINGERS = 78


def stage1_array(lib):
    row = lib.new_cell("orcette_stage1_array")
    replica_width = Half.width(REPLICA_FINGERS, 0.15, END_STRIP)
    right = -(replica_width / 2 + ISLAND_GAP + dummy_width(0.15) + INNER_GAP)
    half = Half(lib, "orcette_stage1", STAGE1_FINGERS, 0.15, right, END_STRIP, True,
                OUTER_GAP, RING_TOP)
    cell = half.cell

    # Gate links at both ends of the island join the top strap to the bus.
    # The inner one goes on up on met3 to the neutralization plate.
    outer = (half.left - LINK_CLEARANCE - LINK, half.left - LINK_CLEARANCE)
    inner = (half.right + LINK_CLEARANCE, half.right + LINK_CLEARANCE + LINK)
    bus = half.gate_bus(outer[0], inner[1])
    box(cell, MET1, outer[0], TOP_STRAP[0], inner[1], TOP_STRAP[1])
    for x0, x1 in (outer, inner):
        box(cell, MET2, x0, GATE_BUS[0], x1, TOP_STRAP[1])
        via1(cell, x0, TOP_STRAP[0], x1, TOP_STRAP[1], ENCLOSE_VIA1_SIDE)
    lift = box(cell, MET3, inner[0], GATE_LIFT, inner[1], DRAIN_BUS_TOP[1])
    via2(cell, inner[0], GATE_LIFT, inner[1], TOP_STRAP[1])

    drains = half.drain_bus(DRAIN_BUS_TOP, risers=True)
    rail = box(cell, MET3, half.edge, SOURCE_RAIL[0],
               half.sources[-1] + SOURCE_PAD / 2 + ENCLOSE_VIA2_M3, SOURCE_RAIL[1])
    source_pads(cell, half.sources, rail)
    half.place(row)

    replica(row)
    pins = pins_of({
        ("gp", "gn"): [(*MET2, bus)],
        ("gp_top", "gn_top"): [(*MET3, lift)],
        ("d1p", "d1n"): [(*MET2, drains)],
        ("s1p", "s1n"): [(*MET3, (rail[0], rail[1], rail[0] + TAB, rail[3]))],
        "vss": [(*MET2, half.vss)],
    })
    pins["rep"] = [(*MET3, (-REP_TAB, TAB_BOTTOM, REP_TAB, REP_BAND[1]))]
    pins["src"] = [(*MET3, (x0, TAB_BOTTOM, x1, SRC_BAND[1]))
                   for x0, x1 in ((-SRC_TAB[1], -SRC_TAB[0]), SRC_TAB)]
    return row, pins


def replica(row):
    """Replica on the axis, diode-connected through its drains landing
    on the gate li, with rep and src taken down on met3 tabs."""
    fingers = REPLICA_FINGERS
    width = Half.width(fingers, 0.15, END_STRIP)
    strips, gates, _ = island(row, -width / 2, fingers, 0.15)
    bar(row, gates[0], gates[-1] + 0.15, POLY_BAR, BAR_CUTS)
    box(row, NSDM, -width / 2 - IMPLANT, -IMPLANT, width / 2 + IMPLANT, FINGER + IMPLANT)
    for left in (-width / 2 - ISLAND_GAP - dummy_width(0.15), width / 2 + ISLAND_GAP):
        replica_dummy(row, left)

    sources, drains = strips[0::2], strips[1::2]
    reach = max(abs(x) for x in drains) + FINGER_METAL / 2
    rep = box(row, MET2, -reach, REP_BAND[0], reach, REP_BAND[1])
    reach = max(abs(x) for x in sources) + FINGER_METAL / 2
    src = box(row, MET2, -reach, SRC_BAND[0], reach, SRC_BAND[1])
    for centre in drains:
        finger_metal(row, centre, REP_BAND[0], FINGER)
        cuts(row, MCON_CUT, centre - 0.085, BAR_CUTS[0], centre + 0.085, BAR_CUTS[1])
        finger_via(row, centre, *REP_BAND)
    for centre in sources:
        finger_metal(row, centre, SRC_BAND[0], FINGER)
        finger_via(row, centre, *SRC_BAND)

    tab = box(row, MET3, -REP_TAB, TAB_BOTTOM, REP_TAB, REP_BAND[1])
    via2(row, *overlap(tab, rep))
    for x0, x1 in ((-SRC_TAB[1], -SRC_TAB[0]), SRC_TAB):
        tab = box(row, MET3, x0, TAB_BOTTOM, x1, SRC_BAND[1])
        via2(row, *overlap(tab, src))


def replica_dummy(row, left):
    """A dummy island beside the replica, tied to the ring's low band on
    met1."""
    strips, gates, _ = island(row, left, DUMMY_FINGERS, 0.15)
    bar(row, gates[0], gates[-1] + 0.15, POLY_BAR, BAR_CUTS, BAR_METAL)
    x0 = strips[0] - FINGER_METAL / 2
    x1 = strips[-1] + FINGER_METAL / 2
    box(row, MET1, x0, RING_LOW[0], x1, FINGER)
    inset = (RING_LOW[1] - RING_LOW[0] - 0.17) / 2
    cuts(row, MCON_CUT, x0 + 0.06, RING_LOW[0] + inset, x1 - 0.06, RING_LOW[1] - inset)


# ----------------------------------------------------------------------------
# Stages 2 and 3
# ----------------------------------------------------------------------------
# Both sides share one island, and the strip on the axis is the common
# source, so the tail net sits on the axis.
def pair_row(lib, name, fingers, length, gate, drain, tail):
    row = lib.new_cell(name)
    half = Half(lib, name, fingers, length, STRIP / 2, STRIP, False, ISLAND_GAP, RING_HIGH)
    cell = half.cell
    bus = half.gate_bus(half.gates[0], half.bar[2])
    drains = half.drain_bus(DRAIN_BUS, risers=False)
    rail = box(cell, MET3, half.edge, SOURCE_RAIL[0], SOURCE_PAD / 2, SOURCE_RAIL[1])
    source_pads(cell, half.sources, rail)
    half.place(row)
    return row, pins_of({
        gate: [(*MET2, bus)],
        drain: [(*MET2, drains)],
        tail: [(*MET3, (rail[0], rail[1], rail[0] + TAB, rail[3]))],
        "vss": [(*MET2, half.vss)],
    })


def stage2_array(lib):
    return pair_row(lib, "orcette_stage2_array", 48, 0.15, ("d1p", "d1n"), ("d2p", "d2n"), "t2")


def stage3_array(lib):
    return pair_row(lib, "orcette_stage3_array", 108, 0.40, ("d2p", "d2n"), ("outp", "outn"),
                    "t3")
