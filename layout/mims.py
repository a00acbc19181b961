# ----------------------------------------------------------------------------
# mims.py   MIM capacitor cells of the Orcette core
# ----------------------------------------------------------------------------
import math

import gdstk


# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
MET3          = (70, 20)
VIA3          = (70, 44)
MET4          = (71, 20)
CAPM          = (89, 44)

GRID       = 0.005
CUT        = 0.20
CUT_PITCH  = 0.40
CAPM_CUT   = 0.14      # capm enclosure of via3
METAL_CUT  = 0.10      # met3 and met4 enclosure of via3
CAPM_SPACE = 0.84      # capm to capm over one bottom plate
MET3_CAPM  = 0.50      # met3 enclosure of capm
PLATE_GAP  = 0.90      # met3 to met3 between bottom plates
PIN_DEPTH  = 2.00

# Magic asks for 1.34 um from a capm to any met3 other than its own bottom
# plate, so the enclosure and the plate gap together must reach it.
assert MET3_CAPM + PLATE_GAP >= 1.34


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    corners = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1]))
    return corners


def cut_positions(low, high):
    count = math.floor((high - low + CUT_PITCH - CUT) / CUT_PITCH + 1e-6)
    span = count * CUT_PITCH - (CUT_PITCH - CUT)
    start = low + math.floor((high - low - span) / 2 / GRID + 1e-6) * GRID
    return [start + index * CUT_PITCH for index in range(count)]


def cuts(cell, x0, y0, x1, y1):
    """Densest regular via3 array centred in a region; returns its extent."""
    columns, rows = cut_positions(x0, x1), cut_positions(y0, y1)
    for x in columns:
        for y in rows:
            box(cell, VIA3, x, y, x + CUT, y + CUT)
    return columns[0], rows[0], columns[-1] + CUT, rows[-1] + CUT


# Magic's extraction counts the met4 sheet over a capm as met4-to-met3 wiring,
# about 5 % of the MIM on top of the device. The full sheet is kept because the
# via3 array at minimum pitch needs it.
def plates(cell, x, y, size, columns, rows):
    """Capm array with via3 on every plate; returns the extent of the cuts."""
    extents = []
    for column in range(columns):
        for row in range(rows):
            left = x + column * (size + CAPM_SPACE)
            bottom = y + row * (size + CAPM_SPACE)
            box(cell, CAPM, left, bottom, left + size, bottom + size)
            extents.append(cuts(cell, left + CAPM_CUT, bottom + CAPM_CUT,
                                left + size - CAPM_CUT, bottom + size - CAPM_CUT))
    return (min(e[0] for e in extents), min(e[1] for e in extents),
            max(e[2] for e in extents), max(e[3] for e in extents))


# ----------------------------------------------------------------------------
# Bank: plates sharing both nets
# ----------------------------------------------------------------------------
def bank(cell, x, size, columns, rows):
    """Bottom plate pin strip on met3 below, top plate pin strip on met4 above.

    Returns the top and bottom pin rectangles and the bank width.
    """
    width = columns * size + (columns - 1) * CAPM_SPACE + 2 * MET3_CAPM
    height = rows * size + (rows - 1) * CAPM_SPACE + 2 * MET3_CAPM
    plate_bottom = PIN_DEPTH + MET3_CAPM

    # bottom plate
    box(cell, MET3, x, 0, x + width, PIN_DEPTH + height)
    bottom_pin = (snap(x), 0.0, snap(x + width), PIN_DEPTH)

    # plates and top sheet
    x0, y0, x1, y1 = plates(cell, x + MET3_CAPM, plate_bottom, size, columns, rows)
    top_edge = PIN_DEPTH + height + PIN_DEPTH
    box(cell, MET4, x0 - METAL_CUT, y0 - METAL_CUT, x1 + METAL_CUT, top_edge)
    top_pin = (snap(x0 - METAL_CUT), snap(PIN_DEPTH + height),
               snap(x1 + METAL_CUT), snap(top_edge))
    return top_pin, bottom_pin, width


def banked(lib, name, size, columns, rows, groups):
    """One bank for each (top, bottom) net pair, left to right."""
    cell = lib.new_cell(name)
    pins = {}
    x = 0
    for top, bottom in groups:
        top_pin, bottom_pin, width = bank(cell, x, size, columns, rows)
        pins.setdefault(top, []).append((*MET4, top_pin))
        pins.setdefault(bottom, []).append((*MET3, bottom_pin))
        x += width + PLATE_GAP
    return cell, pins


# ----------------------------------------------------------------------------
# Tank: two antiparallel plates
# ----------------------------------------------------------------------------
def tank(lib, name, size, positive, negative):
    """Plate a (top positive) at left, plate b (top negative) at right.

    Each bottom plate runs out in a strip along the far edge of the other
    plate, where via3 joins it to that plate's top sheet. The cell is the same
    after a half turn with the nets exchanged.
    """
    cell = lib.new_cell(name)
    plate_width = size + 2 * MET3_CAPM
    width = 2 * plate_width + PLATE_GAP
    plate_bottom = PIN_DEPTH + PLATE_GAP + MET3_CAPM
    plate_top = plate_bottom + size
    height = plate_top + MET3_CAPM + PLATE_GAP + PIN_DEPTH

    # strips, negative below and positive above
    strips = {negative: (0, 0, width, PIN_DEPTH),
              positive: (0, height - PIN_DEPTH, width, height)}
    for x0, y0, x1, y1 in strips.values():
        box(cell, MET3, x0, y0, x1, y1)
        box(cell, MET4, x0, y0, x1, y1)
        cuts(cell, x0 + METAL_CUT, y0 + METAL_CUT, x1 - METAL_CUT, y1 - METAL_CUT)

    # bottom plates
    box(cell, MET3, 0, 0, plate_width, plate_top + MET3_CAPM)
    box(cell, MET3, width - plate_width, plate_bottom - MET3_CAPM, width, height)

    # plates and top sheets
    a = plates(cell, MET3_CAPM, plate_bottom, size, 1, 1)
    box(cell, MET4, a[0] - METAL_CUT, a[1] - METAL_CUT, a[2] + METAL_CUT, height)
    b = plates(cell, width - plate_width + MET3_CAPM, plate_bottom, size, 1, 1)
    box(cell, MET4, b[0] - METAL_CUT, 0, b[2] + METAL_CUT, b[3] + METAL_CUT)

    pins = {net: [(*MET3, tuple(map(snap, rect))), (*MET4, tuple(map(snap, rect)))]
            for net, rect in strips.items()}
    return cell, pins


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def input_coupling(lib):
    return banked(lib, "orcette_cin", 20, 2, 2, [("gp", "in1p"), ("gn", "in1n")])


def neutralization(lib):
    return banked(lib, "orcette_cneut", 3.7, 1, 1, [("d1n", "gp"), ("d1p", "gn")])


def tank1(lib):
    return tank(lib, "orcette_tank1", 13.9, "d1p", "d1n")


def tank2(lib):
    return tank(lib, "orcette_tank2", 13.3, "d2p", "d2n")


def tank3(lib):
    return tank(lib, "orcette_tank3", 14.9, "outp", "outn")


def tail2(lib):
    return banked(lib, "orcette_tail2", 24.8, 2, 1, [("t2", "vss")])


def tail3(lib):
    return banked(lib, "orcette_tail3", 25.5, 3, 1, [("t3", "vss")])


def bypass_vreg(lib):
    return banked(lib, "orcette_bypass_vreg", 25, 6, 3, [("vreg", "vss")])


def bypass_vdd(lib):
    return banked(lib, "orcette_bypass_vdd", 25, 6, 3, [("vdd", "vss")])

