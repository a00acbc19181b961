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
METAL_SPACE = 0.30     # met3 and met4
CAPM_SPACE = 0.84      # capm to capm over one bottom plate
MET3_CAPM  = 0.50      # met3 enclosure of capm
PLATE_GAP  = 0.90      # met3 to met3 between bottom plates
PIN_DEPTH  = 2.00
STRAP_PITCH = 8.0      # most between via3 columns on one plate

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


def strap_columns(left, size):
    """x of each via3 column on a plate: one at each edge and evenly between."""
    low = left + CAPM_CUT
    high = left + size - CAPM_CUT - CUT
    count = max(2, math.ceil((high - low) / STRAP_PITCH - 1e-6) + 1)
    return [snap(low + k * (high - low) / (count - 1)) for k in range(count)]


# The top plate is reached by met4 straps over a few via3 columns, not by a
# met4 sheet. Magic counts met4 over a capm as met4-to-met3 wiring, about
# 4.5 % of the plate, which the capm shields in silicon; narrow straps leave
# well under 1 % of that count.
def plates(cell, x, y, size, columns, rows):
    """Capm array with via3 columns on every plate. Returns the x of each
    column and the lowest and highest cut edge."""
    xs, low, high = [], math.inf, -math.inf
    for column in range(columns):
        left = x + column * (size + CAPM_SPACE)
        here = strap_columns(left, size)
        xs += here
        for row in range(rows):
            bottom = y + row * (size + CAPM_SPACE)
            box(cell, CAPM, left, bottom, left + size, bottom + size)
            ys = cut_positions(bottom + CAPM_CUT, bottom + size - CAPM_CUT)
            for cx in here:
                for cy in ys:
                    box(cell, VIA3, cx, cy, cx + CUT, cy + CUT)
            low, high = min(low, ys[0]), max(high, ys[-1] + CUT)
    return xs, low, high


def straps(cell, xs, y0, y1):
    for x in xs:
        box(cell, MET4, x - METAL_CUT, y0, x + CUT + METAL_CUT, y1)


# ----------------------------------------------------------------------------
# Bank: plates sharing both nets
# ----------------------------------------------------------------------------
def bank_width(size, columns):
    return columns * size + (columns - 1) * CAPM_SPACE + 2 * MET3_CAPM


def bank(lib, name, size, columns, rows):
    """Bottom plate pin strip on met3 below, top plate pin strip on met4
    above. The nets are "top" and "bottom", named where the bank is placed."""
    cell = lib.new_cell(name)
    width = bank_width(size, columns)
    height = rows * size + (rows - 1) * CAPM_SPACE + 2 * MET3_CAPM
    top_edge = PIN_DEPTH + height + PIN_DEPTH

    box(cell, MET3, 0, 0, width, PIN_DEPTH + height)
    xs, low, _ = plates(cell, MET3_CAPM, PIN_DEPTH + MET3_CAPM, size, columns, rows)
    straps(cell, xs, low - METAL_CUT, top_edge)
    top_pin = box(cell, MET4, 0, PIN_DEPTH + height, width, top_edge)
    return cell, {"top": [(*MET4, top_pin)], "bottom": [(*MET3, (0.0, 0.0, snap(width), PIN_DEPTH))]}


# ----------------------------------------------------------------------------
# Tank: two antiparallel plates
# ----------------------------------------------------------------------------
def tank(lib, name, size, positive, negative):
    """Plate a (top positive) at left, plate b (top negative) at right.

    Each bottom plate runs out in a strip along the far edge of the other
    plate, where via3 joins it to that plate's top straps. The cell is the
    same after a half turn with the nets exchanged.
    """
    cell = lib.new_cell(name)
    plate_width = size + 2 * MET3_CAPM
    width = 2 * plate_width + PLATE_GAP
    plate_bottom = PIN_DEPTH + PLATE_GAP + MET3_CAPM
    plate_top = plate_bottom + size
    height = plate_top + MET3_CAPM + PLATE_GAP + PIN_DEPTH

    # Strips, negative below and positive above
    strips = {negative: (0, 0, width, PIN_DEPTH),
              positive: (0, height - PIN_DEPTH, width, height)}
    for x0, y0, x1, y1 in strips.values():
        box(cell, MET3, x0, y0, x1, y1)
        box(cell, MET4, x0, y0, x1, y1)
        cuts(cell, x0 + METAL_CUT, y0 + METAL_CUT, x1 - METAL_CUT, y1 - METAL_CUT)

    # Bottom plates
    box(cell, MET3, 0, 0, plate_width, plate_top + MET3_CAPM)
    box(cell, MET3, width - plate_width, plate_bottom - MET3_CAPM, width, height)

    # Plates and top straps
    xs, low, _ = plates(cell, MET3_CAPM, plate_bottom, size, 1, 1)
    straps(cell, xs, low - METAL_CUT, height)
    xs, _, high = plates(cell, width - plate_width + MET3_CAPM, plate_bottom, size, 1, 1)
    straps(cell, xs, 0, high + METAL_CUT)

    pins = {net: [(*MET3, tuple(map(snap, rect))), (*MET4, tuple(map(snap, rect)))]
            for net, rect in strips.items()}
    return cell, pins


# ----------------------------------------------------------------------------
# Neutralization: two plates about the axis, tops crossed
# ----------------------------------------------------------------------------
NEUTRAL_GAP = 1.995     # axis to each bottom plate, on the stage-1 gate lift
NEUTRAL_RISE = 3.0      # axis to each plate's riser
WIRE = CUT + 2 * METAL_CUT


def neutralization(lib, size=4.2, crossed=True):
    """Plate for xcnp left of the axis (bottom gp), for xcnn right of it
    (bottom gn). Each top plate reaches the drain of the other side: both
    wires rise from their plates, run across and come out at the same
    height, equal in length, and the d1n wire dips to met3 once, under the
    d1p riser."""
    cell = lib.new_cell("orcette_cneut")
    plate_width = size + 2 * MET3_CAPM
    outer = NEUTRAL_GAP + plate_width
    strip_top = PIN_DEPTH + plate_width + PIN_DEPTH

    # Plates, bottom strips and top strips, each side the other's mirror
    for sign in (-1, 1):
        x0 = NEUTRAL_GAP if sign > 0 else -outer
        box(cell, MET3, x0, 0, x0 + plate_width, PIN_DEPTH + plate_width)
        xs, low, _ = plates(cell, x0 + MET3_CAPM, PIN_DEPTH + MET3_CAPM, size, 1, 1)
        straps(cell, xs, low - METAL_CUT, strip_top)
        box(cell, MET4, x0, PIN_DEPTH + plate_width, x0 + plate_width, strip_top)

    low_run = strip_top + METAL_SPACE
    high_run = low_run + WIRE + METAL_SPACE
    top = high_run + WIRE
    rise = (NEUTRAL_RISE, NEUTRAL_RISE + WIRE)
    if crossed:
        # d1p: right plate, up, left across to the left exit
        box(cell, MET4, rise[0], strip_top, rise[1], top)
        box(cell, MET4, -outer, high_run, rise[1], top)
        # d1n: left plate, up, right across under the d1p riser, up to the exit
        box(cell, MET4, -rise[1], strip_top, -rise[0], low_run + WIRE)
        left_end = rise[0] - METAL_SPACE
        right_start = rise[1] + METAL_SPACE
        box(cell, MET4, -rise[1], low_run, left_end, low_run + WIRE)
        box(cell, MET3, left_end - WIRE, low_run, right_start + WIRE, low_run + WIRE)
        for x in (left_end - WIRE, right_start):
            box(cell, VIA3, x + METAL_CUT, low_run + METAL_CUT, x + METAL_CUT + CUT,
                low_run + METAL_CUT + CUT)
        box(cell, MET4, right_start, low_run, outer, low_run + WIRE)
        box(cell, MET4, outer - WIRE, low_run, outer, top)
    else:
        for sign in (-1, 1):
            x0, x1 = sorted((sign * rise[0], sign * rise[1]))
            box(cell, MET4, x0, strip_top, x1, top)
            x0, x1 = sorted((sign * rise[0], sign * outer))
            box(cell, MET4, x0, high_run, x1, top)

    exit_p = (snap(-outer), snap(high_run), snap(-outer + WIRE), snap(top))
    exit_n = (snap(outer - WIRE), snap(high_run), snap(outer), snap(top))
    pins = {"gp": [(*MET3, (snap(-outer), 0.0, snap(-NEUTRAL_GAP), PIN_DEPTH))],
            "gn": [(*MET3, (snap(NEUTRAL_GAP), 0.0, snap(outer), PIN_DEPTH))],
            "d1p": [(*MET4, exit_p)], "d1n": [(*MET4, exit_n)]}
    return cell, pins


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
def input_coupling(lib):
    return bank(lib, "orcette_cin", 20, 2, 2)


def tank1(lib):
    return tank(lib, "orcette_tank1", 14.6, "d1p", "d1n")


def tank2(lib):
    return tank(lib, "orcette_tank2", 14.7, "d2p", "d2n")


def tank3(lib):
    return tank(lib, "orcette_tank3", 14.9, "outp", "outn")


def tail2(lib):
    return bank(lib, "orcette_tail2", 23.2, 1, 1)


def tail3(lib):
    return bank(lib, "orcette_tail3", 30.7, 1, 1)


def bypass(lib, name, columns, rows):
    return bank(lib, name, 25, columns, rows)
