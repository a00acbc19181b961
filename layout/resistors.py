# ----------------------------------------------------------------------------
# resistors.py   precision poly resistors of the Orcette core
# ----------------------------------------------------------------------------

import math

import gdstk


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

POLY     = (66, 20)
POLY_RES = (66, 13)
LICON    = (66, 44)
TAP      = (65, 44)
PSDM     = (94, 20)
NPC      = (95, 20)
RPM      = (86, 20)
LI1      = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

GRID         = 0.005
HEAD         = 2.08     # poly beyond the body at each end
SLOT_LENGTH  = 2.0
SLOT_WIDTH   = 0.19
SLOT_SPACE   = 0.52
SLOT_BORDER  = 0.08
RPM_MARGIN   = 0.2
RPM_WIDTH    = 1.27     # rpm.1a, so a lone 0.35 um resistor gets a wider rpm
PSDM_MARGIN  = 0.2
NPC_MARGIN   = 0.1
GAP          = 1.0      # poly to poly between resistors
CLEARANCE    = 1.0      # poly to the tap ring
RING         = 0.48     # tap ring width
RING_PSDM    = 0.125
CUT          = 0.17
LICON_SPACE  = 0.17
MCON_SPACE   = 0.19
LICON_INSET  = 0.155
MCON_INSET   = 0.06
WIDE_PIN     = 2.0
NARROW_PIN   = 1.0
NARROW_NETS  = ("gp", "gn")
STANDARD_W   = (0.35, 0.69, 1.41, 2.85, 5.73)


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, space, inset):
    """Centred array of square CUT contacts inside the inset rectangle."""
    pitch = CUT + space
    spans = []
    for low, high in ((x0 + inset, x1 - inset), (y0 + inset, y1 - inset)):
        count = max(int(math.floor((high - low - CUT) / pitch + 1e-6)) + 1, 1)
        start = snap((low + high - (count * pitch - space)) / 2)
        spans.append([start + i * pitch for i in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            box(cell, layer, x, y, x + CUT, y + CUT)


# ----------------------------------------------------------------------------
# One resistor, body from (x, y) to (x + w, y + l)
# ----------------------------------------------------------------------------

def resistor(cell, x, y, w, l):
    box(cell, POLY, x, y - HEAD, x + w, y + l + HEAD)
    box(cell, POLY_RES, x, y, x + w, y + l)

    # Slotted contacts start at the body edge and run 2 um into each head,
    # across the width at the minimum pitch.
    count = int(math.floor((w - 2 * SLOT_BORDER + SLOT_SPACE)
                           / (SLOT_WIDTH + SLOT_SPACE) + 1e-6))
    span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    first = snap(x + (w - span) / 2)
    for y0, y1 in ((y - SLOT_LENGTH, y), (y + l, y + l + SLOT_LENGTH)):
        for i in range(count):
            left = first + i * (SLOT_WIDTH + SLOT_SPACE)
            box(cell, LICON, left, y0, left + SLOT_WIDTH, y1)
        box(cell, LI1, x, y0, x + w, y1)
        cuts(cell, MCON, x, y0, x + w, y1, MCON_SPACE, MCON_INSET)
        box(cell, MET1, x, y0, x + w, y1)


# ----------------------------------------------------------------------------
# A row of equal resistors inside a substrate ring
# ----------------------------------------------------------------------------

def resistor_row(lib, name, w, l, top, bottom):
    """Resistors side by side, top[i] and bottom[i] their end nets, with
    neighbours on a common net joined on met1 and vss taken to the ring."""
    if w not in STANDARD_W:
        raise ValueError(f"{name}: w = {w} is no standard res_high_po width")
    cell = lib.new_cell(name)
    pins = {}

    # Frame
    margin = RING_PSDM + RING + CLEARANCE
    pitch = w + GAP
    count = len(top)
    x_first = margin
    x_last = margin + (count - 1) * pitch + w
    y_body = margin + HEAD
    width = x_last + margin
    height = y_body + l + HEAD + margin
    for i in range(count):
        resistor(cell, x_first + i * pitch, y_body, w, l)

    # Implants over the whole row
    poly = (x_first, y_body - HEAD, x_last, y_body + l + HEAD)
    for layer, grow in ((RPM, RPM_MARGIN), (PSDM, PSDM_MARGIN), (NPC, NPC_MARGIN)):
        side = grow
        if layer == RPM:
            side = max(grow, (RPM_WIDTH - (x_last - x_first)) / 2)
        box(cell, layer, poly[0] - side, poly[1] - grow, poly[2] + side, poly[3] + grow)

    # Substrate ring
    inner = (RING_PSDM, RING_PSDM, width - RING_PSDM, height - RING_PSDM)
    sides = {
        "bottom": (inner[0], inner[1], inner[2], inner[1] + RING),
        "top":    (inner[0], inner[3] - RING, inner[2], inner[3]),
        "left":   (inner[0], inner[1] + RING, inner[0] + RING, inner[3] - RING),
        "right":  (inner[2] - RING, inner[1] + RING, inner[2], inner[3] - RING),
    }
    for x0, y0, x1, y1 in sides.values():
        box(cell, TAP, x0, y0, x1, y1)
        box(cell, LI1, x0, y0, x1, y1)
        cuts(cell, LICON, x0, y0, x1, y1, LICON_SPACE, LICON_INSET)
    box(cell, PSDM, 0, 0, width, RING_PSDM * 2 + RING)
    box(cell, PSDM, 0, height - RING_PSDM * 2 - RING, width, height)
    box(cell, PSDM, 0, 0, RING_PSDM * 2 + RING, height)
    box(cell, PSDM, width - RING_PSDM * 2 - RING, 0, width, height)

    # Ring straps on met1 at the left and right edges
    strap = RING_PSDM + RING
    pins["vss"] = []
    for side, (x0, x1) in (("left", (0, strap)), ("right", (width - strap, width))):
        cuts(cell, MCON, *sides[side], MCON_SPACE, LICON_INSET)
        box(cell, MET1, x0, 0, x1, height)
        pins["vss"].append((*MET1, (snap(x0), 0.0, snap(x1), snap(height))))

    # End nets to the top and bottom edges
    for nets, edge, head in ((bottom, 0, y_body), (top, height, y_body + l)):
        groups = []
        for i, net in enumerate(nets):
            if groups and groups[-1][0] == net:
                groups[-1][2] = i
            else:
                groups.append([net, i, i])
        for net, first, last in groups:
            if net == "vss":
                x0, x1 = 0, width
                side = "bottom" if edge == 0 else "top"
                cuts(cell, MCON, *sides[side], MCON_SPACE, LICON_INSET)
            else:
                x0 = x_first + first * pitch
                x1 = x_first + last * pitch + w
                least = NARROW_PIN if net in NARROW_NETS else WIDE_PIN
                if x1 - x0 < least:
                    middle = (x0 + x1) / 2
                    x0, x1 = middle - least / 2, middle + least / 2
            y0, y1 = sorted((edge, head))
            box(cell, MET1, x0, y0, x1, y1)
            pins.setdefault(net, []).append((*MET1, (snap(x0), snap(y0), snap(x1), snap(y1))))

    return cell, pins


# ----------------------------------------------------------------------------
# Cells of the core
# ----------------------------------------------------------------------------
# The loads and the gate bias are drawn one resistor a cell, for the p side;
# the core places each cell twice, the second time mirrored with n nets.

def orcette_rload1(lib):
    return resistor_row(lib, "orcette_rload1", 2.85, 1.12, top=["vreg"], bottom=["d1p"])


def orcette_rload2(lib):
    return resistor_row(lib, "orcette_rload2", 5.73, 1.0, top=["vreg"], bottom=["d2p"])


def orcette_rload3(lib):
    return resistor_row(lib, "orcette_rload3", 2.85, 1.38, top=["vdd3"], bottom=["outp"])


def orcette_rbias(lib):
    return resistor_row(lib, "orcette_rbias", 0.35, 19.1, top=["vreg"], bottom=["gp"])


def orcette_rdrop(lib):
    return resistor_row(lib, "orcette_rdrop", 5.73, 4.4, top=["vdd3"] * 2, bottom=["vdd"] * 2)


def tail_damping(lib, tail, ground, count):
    # Magic reads the body 0.08 um short at each end, so its xhrpoly width
    # rule flags any body under 0.51 um long.
    return resistor_row(lib, f"orcette_r{tail}", 5.73, 0.51,
                        top=[ground] * count, bottom=[tail] * count)


def bank_damping(lib, row, top, bottom):
    return resistor_row(lib, f"orcette_rvdd_{row}", 5.73, 0.51,
                        top=[top] * 7, bottom=[bottom] * 7)


def orcette_rrep(lib, rows=3, count=4):
    """Rows of resistors stacked with their rings joined on met1 at both
    edges, each row's src along its top."""
    row, row_pins = resistor_row(lib, "orcette_rrep_row", 5.73, 1.14,
                                 top=["src"] * count, bottom=["vss"] * count)
    cell = lib.new_cell("orcette_rrep")
    (_, _), (width, height) = row.bounding_box()
    pitch = height + GAP
    pins = {"src": []}
    for k in range(rows):
        cell.add(gdstk.Reference(row, (0, k * pitch)))
        for *layer, (x0, y0, x1, y1) in row_pins["src"]:
            pins["src"].append((*layer, (x0, snap(y0 + k * pitch), x1, snap(y1 + k * pitch))))

    # Ring straps through the gaps
    strap = RING_PSDM + RING
    top = (rows - 1) * pitch + height
    pins["vss"] = []
    for x0, x1 in ((0, strap), (width - strap, width)):
        box(cell, MET1, x0, 0, x1, top)
        pins["vss"].append((*MET1, (snap(x0), 0.0, snap(x1), snap(top))))
    return cell, pins
