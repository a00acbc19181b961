# ----------------------------------------------------------------------------
# arrays.py   common-centroid transistor arrays of the Orcette core
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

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
UNIT_FINGERS = 6
DUMMY_FINGERS = 2
STRIP = 0.28            # source or drain between two gates
END_STRIP = 0.29        # source at the end of an island
ISLAND_GAP = 0.32
ENDCAP = 0.13
IMPLANT = 0.125         # nsdm and psdm around diffusion and tap
TAP_WIDTH = 0.40
RING_CLEARANCE = 0.80   # ring tap to the nearest island
FINGER_METAL = 0.26     # met1 on each source and drain
STUB = 0.40             # met1 from a gate bar down to its bus
TAB = 2.0
EDGE = 0.6              # ring tap to the cell's side

# Heights from the bottom of the diffusion, as (low, high). The gate bar
# holds two rows of poly contacts because at 152 ohm a contact a single row
# adds about 2 ohm to the stage-1 gate. The gate buses are 1.2 um apart to
# hold down the capacitance across the pair's inputs.
POLY_BAR = (-0.84, -0.17)
BAR_CUTS = (-0.76, -0.25)
BAR_METAL = (-0.79, -0.22)
NPC_BAND = (-0.86, -0.15)
STRIP_LI = (-0.015, 2.015)
RING_LOW = (-1.45, -1.05)
RING_HIGH = (2.65, 3.05)
SOURCE_STRAP = (-0.45, 2.45)
SOURCE_PAD = 0.30
SOURCE_RAIL = (-0.30, 2.30)
SOURCE_LOW = (-1.20, 0.85)     # stage-1 met3 rails, s1p and s1n
SOURCE_HIGH = (1.15, 3.20)
LANDING_LOW = (-2.20, -1.55)
LANDING_HIGH = (3.55, 4.20)
GATE_INNER = (-4.60, -2.60)
GATE_OUTER = (-7.80, -5.80)
DRAIN_INNER = (4.60, 6.60)
DRAIN_OUTER = (7.20, 9.20)
ROW_PITCH = DRAIN_OUTER[1] + 0.60 - GATE_OUTER[0]

# Enclosures of via1 and via2, the larger of each rule pair except on the
# sides of a finger, where met1 is just wide enough for the smaller
ENCLOSE_VIA1 = 0.085
ENCLOSE_VIA1_SIDE = 0.055
ENCLOSE_VIA2_M2 = 0.085
ENCLOSE_VIA2_M3 = 0.065


def snap(value):
    return round(value / GRID) * GRID


def floor_grid(value):
    return math.floor(value / GRID + 1e-6) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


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


# ----------------------------------------------------------------------------
# Rows of units
# ----------------------------------------------------------------------------
@dataclass
class Unit:
    label: str                  # device key, or "dummy"
    strips: list                # centres of the source and drain strips
    gates: list                 # left edges of the gate fingers
    length: float
    y: float
    bar_metal: tuple = None

    @property
    def left(self):
        return self.strips[0] - END_STRIP / 2

    @property
    def right(self):
        return self.strips[-1] + END_STRIP / 2

    @property
    def centre(self):
        return (self.strips[0] + self.strips[-1]) / 2

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def island(cell, x, y, fingers, length):
    """Diffusion, gate fingers and contacted strips; returns strip centres
    and gate left edges."""
    width = 2 * END_STRIP + fingers * length + (fingers - 1) * STRIP
    box(cell, DIFF, x, y, x + width, y + FINGER)
    strips = [x + END_STRIP / 2]
    gates = []
    edge = x + END_STRIP
    for finger in range(fingers):
        gates.append(edge)
        box(cell, POLY, edge, y + POLY_BAR[0], edge + length, y + FINGER + ENDCAP)
        edge += length
        if finger < fingers - 1:
            strips.append(edge + STRIP / 2)
            edge += STRIP
        else:
            strips.append(edge + END_STRIP / 2)

    for centre in strips:
        cuts(cell, LICON_CUT, centre - 0.085, y + 0.06, centre + 0.085, y + FINGER - 0.06)
        box(cell, LI, centre - 0.085, y + STRIP_LI[0], centre + 0.085, y + STRIP_LI[1])
        cuts(cell, MCON_CUT, centre - 0.085, y + 0.10, centre + 0.085, y + FINGER - 0.10)
    return strips, gates, width


def gate_bar(cell, unit, metal=True):
    """Poly bar under a unit's fingers with its contacts; li only for the
    replica, li and met1 otherwise."""
    y = unit.y
    x0 = unit.gates[0]
    x1 = unit.gates[-1] + unit.length
    box(cell, POLY, x0, y + POLY_BAR[0], x1, y + POLY_BAR[1])
    left, _, right, _ = cuts(cell, LICON_CUT, x0 + 0.05, y + BAR_CUTS[0],
                             x1 - 0.05, y + BAR_CUTS[1])
    li = (left - 0.08, y + BAR_CUTS[0], right + 0.08, y + BAR_CUTS[1])
    box(cell, LI, *li)
    if metal:
        cuts(cell, MCON_CUT, li[0] + 0.06, li[1], li[2] - 0.06, li[3])
        unit.bar_metal = (li[0], y + BAR_METAL[0], li[2], y + BAR_METAL[1])
        box(cell, MET1, *unit.bar_metal)


def finger_metal(cell, centre, y0, y1):
    box(cell, MET1, centre - FINGER_METAL / 2, y0, centre + FINGER_METAL / 2, y1)


def draw_row(cell, x, y, labels, length, shared):
    """Dummies at both ends and the units between, left to right. Shared
    rows put every unit on one diffusion; otherwise each unit is an island."""
    units = []
    if shared:
        strips, gates, width = island(cell, x, y, DUMMY_FINGERS, length)
        units.append(Unit("dummy", strips, gates, length, y))
        x += width + ISLAND_GAP
        strips, gates, width = island(cell, x, y, UNIT_FINGERS * len(labels), length)
        for k, label in enumerate(labels):
            first = UNIT_FINGERS * k
            units.append(Unit(label, strips[first:first + UNIT_FINGERS + 1],
                              gates[first:first + UNIT_FINGERS], length, y))
        x += width + ISLAND_GAP
        strips, gates, width = island(cell, x, y, DUMMY_FINGERS, length)
        units.append(Unit("dummy", strips, gates, length, y))
    else:
        for label in ["dummy"] + list(labels) + ["dummy"]:
            fingers = DUMMY_FINGERS if label == "dummy" else UNIT_FINGERS
            strips, gates, width = island(cell, x, y, fingers, length)
            units.append(Unit(label, strips, gates, length, y))
            x += width + ISLAND_GAP

    box(cell, NSDM, units[0].left - IMPLANT, y - IMPLANT,
        units[-1].right + IMPLANT, y + FINGER + IMPLANT)
    box(cell, NPC, units[0].gates[0] - 0.05, y + NPC_BAND[0],
        units[-1].gates[-1] + length + 0.05, y + NPC_BAND[1])
    for unit in units:
        gate_bar(cell, unit, metal=unit.label != "replica")
    return units


def tap_ring(cell, x0, y0, x1, y1):
    """P+ ring with li all round and met1 on the two sides. Returns the
    met1 of the left and right sides."""
    sides = [(x0, y0, x1, y0 + TAP_WIDTH), (x0, y1 - TAP_WIDTH, x1, y1),
             (x0, y0, x0 + TAP_WIDTH, y1), (x1 - TAP_WIDTH, y0, x1, y1)]
    for side in sides:
        box(cell, TAP, *side)
        box(cell, LI, *side)
        box(cell, PSDM, side[0] - IMPLANT, side[1] - IMPLANT,
            side[2] + IMPLANT, side[3] + IMPLANT)
    inset = (TAP_WIDTH - 0.17) / 2
    for low in (y0, y1 - TAP_WIDTH):
        cuts(cell, LICON_CUT, x0 + 0.5, low + inset, x1 - 0.5, low + TAP_WIDTH - inset)
    metals = []
    for left in (x0, x1 - TAP_WIDTH):
        cuts(cell, LICON_CUT, left + inset, y0 + 0.5, left + TAP_WIDTH - inset, y1 - 0.5)
        cuts(cell, MCON_CUT, left + inset, y0 + 0.5, left + TAP_WIDTH - inset, y1 - 0.5)
        metal = (left - 0.1, y0, left + TAP_WIDTH + 0.1, y1)
        box(cell, MET1, *metal)
        metals.append(metal)
    return metals


def ring_around(cell, units, y):
    x0 = units[0].left - RING_CLEARANCE - TAP_WIDTH
    x1 = units[-1].right + RING_CLEARANCE + TAP_WIDTH
    return tap_ring(cell, x0, y + RING_LOW[0], x1, y + RING_HIGH[1])


def tie_dummies(cell, units, ring_metal):
    """Dummy gate, drain and source all to the ring's met1."""
    y = units[0].y
    left, right = units[0], units[-1]
    box(cell, MET1, ring_metal[0][0], y + BAR_METAL[0],
        left.strips[-1] + FINGER_METAL / 2, y + FINGER)
    box(cell, MET1, right.strips[0] - FINGER_METAL / 2, y + BAR_METAL[0],
        ring_metal[1][2], y + FINGER)


def gate_stub(cell, unit, bus):
    """Met1 from the unit's gate bar down to a gate bus, passing under any
    bus nearer the row."""
    x0 = unit.centre - STUB / 2
    x1 = unit.centre + STUB / 2
    box(cell, MET1, x0, bus[1], x1, unit.bar_metal[3])
    via1(cell, x0, bus[1], x1, bus[3])


def drain_fingers(cell, unit, bus):
    for centre in unit.drains():
        finger_metal(cell, centre, unit.y, bus[3])
        via1(cell, centre - FINGER_METAL / 2, bus[1], centre + FINGER_METAL / 2, bus[3],
             ENCLOSE_VIA1_SIDE)


def source_fingers(cell, unit):
    for centre in unit.sources():
        finger_metal(cell, centre, unit.y, unit.y + FINGER)
        via1(cell, centre - FINGER_METAL / 2, unit.y, centre + FINGER_METAL / 2,
             unit.y + FINGER, ENCLOSE_VIA1_SIDE)


# Met2 on the source fingers alone. A met2 strap across the row covered
# every drain finger and put 35 to 42 fF between each drain and its
# source, which made stage 3 a Colpitts oscillator in common mode.
def source_pads(cell, unit, rail):
    for centre in unit.sources():
        pad = band(centre - SOURCE_PAD / 2, centre + SOURCE_PAD / 2, unit.y, SOURCE_STRAP)
        box(cell, MET2, *pad)
        x0, y0, x1, y1 = overlap(pad, rail)
        cuts(cell, VIA2_CUT, x0 + 0.05, y0 + ENCLOSE_VIA2_M2, x1 - 0.05, y1 - ENCLOSE_VIA2_M2)


def tab(cell, x, bus, edge):
    """Met3 from an inner bus out across the outer one to the cell's edge."""
    rect = (x - TAB / 2, min(edge, bus[1]), x + TAB / 2, max(edge, bus[3]))
    box(cell, MET3, *rect)
    via2(cell, *overlap(rect, bus))
    return rect


def band(x0, x1, y, heights):
    return (x0, y + heights[0], x1, y + heights[1])


def check_centroids(rows, keys="AB"):
    """Each device's units must average to the same column and row."""
    centroids = set()
    for key in keys:
        places = [(column, row) for row, labels in enumerate(rows)
                  for column, label in enumerate(labels) if label == key]
        centroids.add((sum(p[0] for p in places) / len(places),
                       sum(p[1] for p in places) / len(places)))
    if len(centroids) != 1:
        raise ValueError(f"centroids differ: {rows}")


def cell_width(ring_metal):
    return ring_metal[1][2] - 0.1 + EDGE


# ----------------------------------------------------------------------------
# Stage 1 and the replica
# ----------------------------------------------------------------------------
# 13 units a side with the replica in the middle. The pattern keeps both
# centroids on the replica, with two places where like units touch.
STAGE1_PATTERN = "BABABAABABABARBABABBABABABA"
STAGE1_DEVICES = {
    "A": {"gate": "gp", "drain": "d1p", "source": "s1p"},
    "B": {"gate": "gn", "drain": "d1n", "source": "s1n"},
}


def stage1_array(lib):
    cell = lib.new_cell("orcette_stage1_array")
    labels = ["replica" if c == "R" else c for c in STAGE1_PATTERN]
    check_centroids([STAGE1_PATTERN])

    y = -GATE_OUTER[0]
    units = draw_row(cell, EDGE + TAP_WIDTH + RING_CLEARANCE, y, labels, 0.15, shared=False)
    ring_metal = ring_around(cell, units, y)
    tie_dummies(cell, units, ring_metal)
    width = cell_width(ring_metal)
    height = y + DRAIN_OUTER[1]

    devices = [u for u in units if u.label in STAGE1_DEVICES]
    replica = next(u for u in units if u.label == "replica")
    x0 = devices[0].left
    x1 = devices[-1].right
    buses = {
        "gp": band(x0, x1, y, GATE_OUTER), "gn": band(x0, x1, y, GATE_INNER),
        "d1p": band(x0, x1, y, DRAIN_OUTER), "d1n": band(x0, x1, y, DRAIN_INNER),
    }
    rails = {"s1p": band(0, width, y, SOURCE_LOW), "s1n": band(0, width, y, SOURCE_HIGH)}
    for rect in list(buses.values()):
        box(cell, MET2, *rect)
    for rect in rails.values():
        box(cell, MET3, *rect)

    # Pair units
    for unit in devices:
        nets = STAGE1_DEVICES[unit.label]
        gate_stub(cell, unit, buses[nets["gate"]])
        drain_fingers(cell, unit, buses[nets["drain"]])
        source_fingers(cell, unit)
        source_pads(cell, unit, rails[nets["source"]])

    # Replica, diode-connected through its drains landing on the gate li
    rep = band(replica.strips[1] - FINGER_METAL / 2, replica.strips[-2] + FINGER_METAL / 2,
               y, LANDING_HIGH)
    src = band(replica.strips[0] - FINGER_METAL / 2, replica.strips[-1] + FINGER_METAL / 2,
               y, LANDING_LOW)
    box(cell, MET2, *rep)
    box(cell, MET2, *src)
    for centre in replica.drains():
        finger_metal(cell, centre, y + BAR_METAL[0] - 0.03, rep[3])
        cuts(cell, MCON_CUT, centre - 0.085, y + BAR_CUTS[0], centre + 0.085, y + BAR_CUTS[1])
        via1(cell, centre - FINGER_METAL / 2, rep[1], centre + FINGER_METAL / 2, rep[3],
             ENCLOSE_VIA1_SIDE)
    for centre in replica.sources():
        finger_metal(cell, centre, src[1], y + FINGER)
        via1(cell, centre - FINGER_METAL / 2, src[1], centre + FINGER_METAL / 2, src[3],
             ENCLOSE_VIA1_SIDE)

    # Pins
    quarter = snap((x1 - x0) / 4)
    pins = {
        "gp": [(*MET2, buses["gp"])],
        "gn": [(*MET3, tab(cell, x, buses["gn"], 0)) for x in (x0 + quarter, x1 - quarter)],
        "d1p": [(*MET2, buses["d1p"])],
        "d1n": [(*MET3, tab(cell, x, buses["d1n"], height)) for x in (x0 + quarter, x1 - quarter)],
        "rep": [(*MET3, tab(cell, replica.centre, rep, height))],
        "src": [(*MET3, tab(cell, replica.centre, src, 0))],
    }
    for net, rail in rails.items():
        pins[net] = [(*MET3, (0, rail[1], TAB, rail[3])),
                     (*MET3, (width - TAB, rail[1], width, rail[3]))]
    pins["vss"] = side_vss(cell, ring_metal, width)
    return cell, pins


def side_vss(cell, ring_metal, width):
    """Met2 over each side of the ring, out to the cell's edge."""
    pads = []
    for metal in ring_metal:
        x0 = 0 if metal[0] < width / 2 else metal[0]
        x1 = metal[2] if metal[0] < width / 2 else width
        pad = (x0, metal[1], x1, metal[3])
        box(cell, MET2, *pad)
        via1(cell, *metal)
        pads.append((*MET2, pad))
    return pads


# ----------------------------------------------------------------------------
# Stage 2
# ----------------------------------------------------------------------------
STAGE2_PATTERN = "ABABABABBABABABA"
STAGE2_DEVICES = {
    "A": {"gate": "d1p", "drain": "d2p"},
    "B": {"gate": "d1n", "drain": "d2n"},
}


def stage2_array(lib):
    cell = lib.new_cell("orcette_stage2_array")
    check_centroids([STAGE2_PATTERN])

    y = -GATE_OUTER[0]
    units = draw_row(cell, EDGE + TAP_WIDTH + RING_CLEARANCE, y, STAGE2_PATTERN, 0.15,
                     shared=True)
    ring_metal = ring_around(cell, units, y)
    tie_dummies(cell, units, ring_metal)
    width = cell_width(ring_metal)
    height = y + DRAIN_OUTER[1]

    devices = units[1:-1]
    x0 = devices[0].left
    x1 = devices[-1].right
    buses = {
        "d1p": band(x0, x1, y, GATE_OUTER), "d1n": band(x0, x1, y, GATE_INNER),
        "d2p": band(x0, x1, y, DRAIN_OUTER), "d2n": band(x0, x1, y, DRAIN_INNER),
    }
    for rect in buses.values():
        box(cell, MET2, *rect)
    rail = shared_source(cell, devices, y, 0, width)

    for unit in devices:
        nets = STAGE2_DEVICES[unit.label]
        gate_stub(cell, unit, buses[nets["gate"]])
        drain_fingers(cell, unit, buses[nets["drain"]])

    quarter = snap((x1 - x0) / 4)
    pins = {
        "d1p": [(*MET2, buses["d1p"])],
        "d1n": [(*MET3, tab(cell, x, buses["d1n"], 0)) for x in (x0 + quarter, x1 - quarter)],
        "d2p": [(*MET2, buses["d2p"])],
        "d2n": [(*MET3, tab(cell, x, buses["d2n"], height)) for x in (x0 + quarter, x1 - quarter)],
        "t2": [(*MET3, (0, rail[1], TAB, rail[3])),
               (*MET3, (width - TAB, rail[1], width, rail[3]))],
        "vss": side_vss(cell, ring_metal, width),
    }
    return cell, pins


def shared_source(cell, devices, y, x0, x1):
    """Every source finger of a shared row up to one met3 rail from x0 to x1."""
    rail = band(x0, x1, y, SOURCE_RAIL)
    box(cell, MET3, *rail)
    for unit in devices:
        source_fingers(cell, unit)
        source_pads(cell, unit, rail)
    return rail


# ----------------------------------------------------------------------------
# Stage 3
# ----------------------------------------------------------------------------
# Two rows of 18 units in a checkerboard, A for xm3p and B for xm3n. Both
# rows face the same way, so the lower row's drains and the upper row's
# gates meet on buses between the rows. Met2 risers on the left and right
# take them to the top and bottom edges without crossing each other.
STAGE3_ROWS = ("AB" * 9, "BA" * 9)


def stage3_array(lib):
    cell = lib.new_cell("orcette_stage3_array")
    check_centroids(STAGE3_ROWS)

    # Columns from the left edge: t3 joint, two drain risers, ring
    joint = (0, 2.0)
    riser_outer = (2.6, 4.6)
    riser_inner = (5.2, 7.2)
    ring_left = riser_inner[1] + 0.7
    lower_y = -GATE_OUTER[0]
    upper_y = lower_y + ROW_PITCH
    height = upper_y + DRAIN_OUTER[1]

    start = ring_left + TAP_WIDTH + RING_CLEARANCE
    rows = [draw_row(cell, start, y, labels, 0.40, shared=True)
            for y, labels in ((lower_y, STAGE3_ROWS[0]), (upper_y, STAGE3_ROWS[1]))]
    ring_metal = [ring_around(cell, units, units[0].y) for units in rows]
    for units, metal in zip(rows, ring_metal):
        tie_dummies(cell, units, metal)
    for k in range(2):
        lower, upper = ring_metal[0][k], ring_metal[1][k]
        box(cell, MET1, lower[0], lower[3], lower[2], upper[1])

    # Gate risers to the right of the ring
    ring_right = ring_metal[0][1][2]
    riser_near = (ring_right + 0.8, ring_right + 2.8)
    riser_far = (riser_near[1] + 0.6, riser_near[1] + 2.6)
    width = riser_far[1] + 0.6

    lower_devices = rows[0][1:-1]
    upper_devices = rows[1][1:-1]
    x0 = lower_devices[0].left
    x1 = lower_devices[-1].right

    # Buses and risers. The mid drain bus nearer the lower row is the top
    # edge's outer bus; the mid gate bus nearer the upper row is the bottom
    # edge's outer bus.
    buses = {
        "lower_gate_outer": band(x0, riser_far[1], lower_y, GATE_OUTER),
        "lower_gate_inner": band(x0, riser_near[1], lower_y, GATE_INNER),
        "lower_drain_inner": band(riser_outer[0], x1, lower_y, DRAIN_INNER),
        "lower_drain_outer": band(riser_inner[0], x1, lower_y, DRAIN_OUTER),
        "upper_gate_outer": band(x0, riser_near[1], upper_y, GATE_OUTER),
        "upper_gate_inner": band(x0, riser_far[1], upper_y, GATE_INNER),
        "upper_drain_inner": band(riser_inner[0], x1, upper_y, DRAIN_INNER),
        "upper_drain_outer": band(riser_outer[0], x1, upper_y, DRAIN_OUTER),
    }
    for rect in buses.values():
        box(cell, MET2, *rect)
    risers = [
        (riser_outer[0], buses["lower_drain_inner"][1], riser_outer[1], buses["upper_drain_outer"][3]),
        (riser_inner[0], buses["lower_drain_outer"][1], riser_inner[1], buses["upper_drain_inner"][3]),
        (riser_near[0], buses["lower_gate_inner"][1], riser_near[1], buses["upper_gate_outer"][3]),
        (riser_far[0], buses["lower_gate_outer"][1], riser_far[1], buses["upper_gate_inner"][3]),
    ]
    for rect in risers:
        box(cell, MET2, *rect)
    routes = {
        ("lower", "A"): ("lower_gate_outer", "lower_drain_inner"),
        ("lower", "B"): ("lower_gate_inner", "lower_drain_outer"),
        ("upper", "A"): ("upper_gate_inner", "upper_drain_outer"),
        ("upper", "B"): ("upper_gate_outer", "upper_drain_inner"),
    }
    for name, devices in (("lower", lower_devices), ("upper", upper_devices)):
        for unit in devices:
            gate, drain = routes[(name, unit.label)]
            gate_stub(cell, unit, buses[gate])
            drain_fingers(cell, unit, buses[drain])

    # Sources, joined at the left edge
    rails = [shared_source(cell, devices, devices[0].y, joint[0], width)
             for devices in (lower_devices, upper_devices)]
    box(cell, MET3, joint[0], rails[0][1], joint[1], rails[1][3])

    # vss at the lower left and upper right corners, where the ring's sides
    # run out to the edges clear of every bus
    lower_left = ring_metal[0][0]
    upper_right = ring_metal[1][1]
    feeds = [(lower_left[0], 0, lower_left[2], lower_left[1]),
             (upper_right[0], upper_right[3], upper_right[2], height)]
    pads = [(lower_left[2] - TAB, 0, lower_left[2], TAB),
            (upper_right[0], height - TAB, upper_right[0] + TAB, height)]
    vss = []
    for feed, pad in zip(feeds, pads):
        box(cell, MET1, *feed)
        box(cell, MET2, *pad)
        via1(cell, *overlap(feed, pad))
        vss.append((*MET2, pad))

    quarter = snap((x1 - x0) / 4)
    pins = {
        "d2p": [(*MET2, buses["lower_gate_outer"])],
        "d2n": [(*MET3, tab(cell, x, buses["lower_gate_inner"], 0))
                for x in (x0 + quarter, x1 - quarter)],
        "outp": [(*MET2, buses["upper_drain_outer"])],
        "outn": [(*MET3, tab(cell, x, buses["upper_drain_inner"], height))
                 for x in (x0 + quarter, x1 - quarter)],
        "t3": [(*MET3, (joint[0], rails[0][1], joint[1], rails[1][3]))]
              + [(*MET3, (width - TAB, rail[1], width, rail[3])) for rail in rails],
        "vss": vss,
    }
    return cell, pins
