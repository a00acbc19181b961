# ----------------------------------------------------------------------------
# orcette_core.py   floorplan and wiring of the drawn Orcette core
# ----------------------------------------------------------------------------
"""Run as `python3 layout/orcette_core.py` from the project's root. Writes
build/layout/orcette_core.gds."""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import arrays  # noqa: E402
import mims  # noqa: E402
import resistors  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# ----------------------------------------------------------------------------
# Metals and vias
# ----------------------------------------------------------------------------
METAL = {1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20), 5: (72, 20)}
PIN, LABEL = 16, 5

# Via k joins metal k and k + 1: (layer, cut, space, enclosure on both)
VIA = {1: ((68, 44), 0.15, 0.17, 0.085),
       2: ((69, 44), 0.20, 0.20, 0.085),
       3: ((70, 44), 0.20, 0.20, 0.09),
       4: ((71, 44), 0.80, 0.80, 0.31)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def mirror(rect):
    return (-rect[2], rect[1], -rect[0], rect[3])


def wire(cell, level, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=METAL[level][0], datatype=METAL[level][1]))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def vias(cell, k, rect):
    """A centred array of via k cuts inside rect, less the enclosure."""
    (layer, datatype), cut, space, margin = VIA[k]
    x0, y0, x1, y1 = rect
    pitch = cut + space
    nx = math.floor((x1 - x0 - 2 * margin + space) / pitch + 1e-6)
    ny = math.floor((y1 - y0 - 2 * margin + space) / pitch + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for via{k} in {rect}")
    left = snap(x0 + (x1 - x0 - nx * pitch + space) / 2)
    bottom = snap(y0 + (y1 - y0 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            cell.add(gdstk.rectangle((snap(x), snap(y)), (snap(x + cut), snap(y + cut)),
                                     layer=layer, datatype=datatype))


def stack(cell, rect, low, high):
    """Metal on every level from low to high over rect, with vias between."""
    for level in range(low, high + 1):
        wire(cell, level, *rect)
    for k in range(low, high):
        vias(cell, k, rect)
    return rect


def port(cell, net, level, rect):
    x0, y0, x1, y1 = rect
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=METAL[level][0], datatype=PIN))
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=METAL[level][0], texttype=LABEL))


class Mirrored:
    """Drawing on both sides of the axis at x = 0: each call draws the p
    side's shape as given and the n side's as its mirror image."""

    def __init__(self, cell):
        self.cell = cell

    def wire(self, level, *rect):
        wire(self.cell, level, *rect)
        return wire(self.cell, level, *mirror(rect))

    def vias(self, k, *rect):
        vias(self.cell, k, rect)
        vias(self.cell, k, mirror(rect))

    def stack(self, rect, low, high):
        stack(self.cell, rect, low, high)
        stack(self.cell, mirror(rect), low, high)
        return rect


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
class Placed:
    """A block placed in the core, with its pins in core coordinates and
    its nets renamed where nets says."""

    def __init__(self, core, block, x, y, rotation=0, reflect=False, nets=None, origin=False):
        cell, pins = block
        ref = gdstk.Reference(cell, (0, 0), rotation=rotation * math.pi / 2,
                              x_reflection=reflect)
        (bx0, by0), _ = ref.bounding_box()
        self.origin = (snap(x), snap(y)) if origin else (snap(x - bx0), snap(y - by0))
        ref.origin = self.origin
        core.add(ref)
        (self.x0, self.y0), (self.x1, self.y1) = ref.bounding_box()
        self.block, self.rotation, self.reflect = block, rotation, reflect
        nets = nets or {}
        self.pins = {}
        for net, shapes in pins.items():
            self.pins.setdefault(nets.get(net, net), []).extend(
                (self.level(layer), self.transform(rect)) for layer, _, rect in shapes)

    def mirrored(self, core, nets=None):
        """The same block mirrored about the axis."""
        return Placed(core, self.block, -self.x1, self.y0, (2 - self.rotation) % 4,
                      not self.reflect, nets)

    @staticmethod
    def level(layer):
        return next(k for k, (number, _) in METAL.items() if number == layer)

    def point(self, x, y):
        if self.reflect:
            y = -y
        for _ in range(self.rotation % 4):
            x, y = -y, x
        return x + self.origin[0], y + self.origin[1]

    def transform(self, rect):
        xs, ys = zip(self.point(rect[0], rect[1]), self.point(rect[2], rect[3]))
        return (snap(min(xs)), snap(min(ys)), snap(max(xs)), snap(max(ys)))

    def pin(self, net, index=0):
        return self.pins[net][index][1]


def size_of(block, rotation=0, reflect=False):
    ref = gdstk.Reference(block[0], rotation=rotation * math.pi / 2, x_reflection=reflect)
    (x0, y0), (x1, y1) = ref.bounding_box()
    return x1 - x0, y1 - y0


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The p half of the signal path lies left of the axis at x = 0 and the n
# half is its mirror image. Blocks on nets of both halves sit on the axis:
# the replica, the neutralization pair, the tanks, the stage-1 tail damping
# and the replica source resistors. Everything else comes in mirrored
# pairs, and each side column holds half of every bypass bank.
CIN_GAP = 16.0          # axis to each input bank, room for rt1 and rrep
GATE_RISE = 3.6         # input bank top to the stage-1 diffusion
STAGE_GAP = 1.0         # a tank to the next stage's gate bus
BUS_DEPTH = 2.6         # a gate bus below its diffusion
SPINE = (78.5, 81.5)    # vss spine on each side
SIDE = 82.5             # inner edge of each side column
BOTTOM_BAR = (-3.0, -1.0)
RISER = 1.6             # width of the vreg riser to the stage-2 load
STRAP = 5.0             # met4 strap from the upper damping row to its bank

# Met3 on a gate bus stops short of the source rail just above it
CLEAR_RAIL = 0.4


def place(lib, core):
    b = {}

    def pair(name, block, x, y, p_nets=None, n_nets=None, **how):
        b[f"{name}_p"] = Placed(core, block, x, y, nets=p_nets, **how)
        b[f"{name}_n"] = b[f"{name}_p"].mirrored(core, n_nets)
        return b[f"{name}_p"]

    def axis(name, block, y, **how):
        width = size_of(block, how.get("rotation", 0), how.get("reflect", False))[0]
        b[name] = Placed(core, block, -width / 2, y, **how)
        return b[name]

    def at(name, block, y):
        """An array on the axis, its diffusion at y."""
        b[name] = Placed(core, block, 0, y, origin=True)
        return b[name]

    # Inputs and the stage-1 row
    block = mims.input_coupling(lib)
    cin = pair("cin", block, -CIN_GAP - size_of(block)[0], 0,
               {"top": "gp", "bottom": "in1p"}, {"top": "gn", "bottom": "in1n"})
    s1_y = cin.y1 + GATE_RISE
    s1 = at("s1", arrays.stage1_array(lib), s1_y)

    # Replica source resistors and stage-1 tail damping between the banks
    block = resistors.orcette_rrep(lib)
    rrep = axis("rrep", block, s1_y + arrays.TAB_BOTTOM - size_of(block)[1])
    block = resistors.tail_damping(lib, "t1", "vss", 4)
    axis("rt1", block, rrep.y0 - 1.0 - size_of(block)[1])

    # Gate bias beside the row's outer ends
    block = resistors.orcette_rbias(lib)
    pair("rbias", block, s1.x0 - 1.0 - size_of(block)[0], cin.y1 + 1.0, None, {"gp": "gn"})

    # Neutralization and tank 1, then stage 2
    cneut = b["cneut"] = Placed(core, mims.neutralization(lib), 0, s1.y1, origin=True)
    tank1 = axis("tank1", mims.tank1(lib), cneut.y1 + mims.METAL_SPACE, rotation=1)
    s2 = at("s2", arrays.stage2_array(lib), tank1.y1 + STAGE_GAP + BUS_DEPTH)
    tank2 = axis("tank2", mims.tank2(lib), s2.y1 + STAGE_GAP, rotation=1)
    s3 = at("s3", arrays.stage3_array(lib), tank2.y1 + STAGE_GAP + BUS_DEPTH)
    tank3 = axis("tank3", mims.tank3(lib), s3.y1 + STAGE_GAP, rotation=1)
    if s3.x1 > SPINE[0] - 1.0:
        raise ValueError(f"stage 3 reaches x = {s3.x1}, over the vss spine")

    # Loads beside the tanks
    for name, block, tank in (("rload1", resistors.orcette_rload1(lib), tank1),
                              ("rload2", resistors.orcette_rload2(lib), tank2),
                              ("rload3", resistors.orcette_rload3(lib), tank3)):
        nets = {"d1p": "d1n", "d2p": "d2n", "outp": "outn"}
        pair(name, block, tank.x0 - 1.0 - size_of(block)[0], tank.y0 + 4.0, None, nets)

    # Tails beside stages 2 and 3
    block = mims.tail2(lib)
    width, height = size_of(block, rotation=3)
    pair("tail2", block, s2.x0 - 2.0 - width, s2.y0 + (s2.y1 - s2.y0 - height) / 2,
         {"top": "t2", "bottom": "vss"}, {"top": "t2", "bottom": "vss"}, rotation=3)
    tail3 = pair("tail3", mims.tail3(lib), s3.x0, s3.y1 + STAGE_GAP,
                 {"top": "t3", "bottom": "vss3"}, {"top": "t3", "bottom": "vss3"},
                 reflect=True)
    block = resistors.tail_damping(lib, "t3", "vss3", 2)
    width, height = size_of(block)
    pair("rt3", block, tail3.x1 + 1.5, tail3.y1 - height)

    # Side columns, bottom to top: rail bypass, supply bypass, supply drop
    # beside two rows of the supply bank's damping, and the stage-3 supply
    # bypass turned over so that its vdd3 strip meets the drop
    x = -SIDE - mims.bank_width(25, 3)
    vreg = pair("bypass_vreg", mims.bypass(lib, "orcette_bypass_vreg", 3, 3), x, 0,
                {"top": "vreg", "bottom": "vss"}, {"top": "vreg", "bottom": "vss"})
    vdd = pair("bypass_vdd", mims.bypass(lib, "orcette_bypass_vdd", 3, 2), x, vreg.y1 + 0.9,
               {"top": "vdd_bank_p", "bottom": "vss"}, {"top": "vdd_bank_n", "bottom": "vss"})
    rd3 = pair("rd3", resistors.orcette_rdrop(lib), x + 4.0, vdd.y1 + 1.0)
    bank = {"vdd_bank_p": "vdd_bank_n"}
    lower = pair("rvdd_lower", resistors.bank_damping(lib, "lower", "vdd", "vdd_bank_p"),
                 rd3.x1 + 1.0, vdd.y1 + 1.0, None, bank)
    upper = pair("rvdd_upper", resistors.bank_damping(lib, "upper", "vdd_bank_p", "vdd"),
                 lower.x0, lower.y1 + 1.0, None, bank)
    if upper.x1 > -SIDE - STRAP - 2.0:
        raise ValueError(f"the bank damping reaches x = {upper.x1}, over its strap")
    pair("bypass_vdd3", mims.bypass(lib, "orcette_bypass_vdd3", 3, 1), x, upper.y1 + 1.0,
         {"top": "vdd3", "bottom": "vss"}, {"top": "vdd3", "bottom": "vss"}, reflect=True)
    return b


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
def wire_core(core, b):
    m = Mirrored(core)

    def w(level, *rect):
        return wire(core, level, *rect)

    # Stage-1 gates: input bank tops up to the gate bus in four straps
    bus = b["s1"].pin("gp")
    strip = b["cin_p"].pin("gp")
    left, right = max(bus[0], strip[0]) + 1.0, min(bus[2], strip[2]) - 1.0
    pitch = (right - left - 3.0) / 3
    for k in range(4):
        x = left + k * pitch
        m.wire(4, x, strip[1], x + 3.0, bus[3] - CLEAR_RAIL)
        m.stack((x, bus[1], x + 3.0, bus[3] - CLEAR_RAIL), 2, 4)
    pin = b["rbias_p"].pin("gp")
    m.stack((pin[0], pin[1], pin[2], pin[1] + 2.0), 1, 4)
    m.wire(4, pin[0], strip[1], pin[2], pin[1] + 2.0)

    # Replica: src tabs down across the resistor rows into each row's top
    # pin, rep a stub
    for _, pin in b["rrep"].pins["src"]:
        for _, tab in b["s1"].pins["src"]:
            w(3, tab[0], pin[1] + 0.5, tab[2], tab[1])
            stack(core, (tab[0], pin[1] + 0.5, tab[2], pin[3] - 0.3), 1, 3)

    # Stage-1 gate lifts in to the neutralization plates
    lift = b["s1"].pin("gp_top")
    plate = b["cneut"].pin("gp")
    m.wire(3, lift[0], lift[3] - 0.5, plate[0] + 0.5, plate[3])

    # Neutralization exits to tank 1's strips
    tank = b["tank1"]
    exit_p = b["cneut"].pin("d1p")
    strip = tank.pin("d1p", 1)
    m.wire(4, strip[0], exit_p[1], exit_p[2], exit_p[3])
    m.wire(4, strip[0], exit_p[1], strip[2], strip[1] + 1.0)

    # Interstages: drain bus, tank strip, next gate bus, all on met3
    for lower, upper, tank, load, net in (("s1", "s2", "tank1", "rload1", "d1p"),
                                          ("s2", "s3", "tank2", "rload2", "d2p")):
        strip = b[tank].pin(net)
        drain = b[lower].pin(net)
        gate = b[upper].pin(net)
        m.wire(3, strip[0], drain[1], strip[2], strip[1] + 1.0)
        m.vias(2, strip[0], drain[1], strip[2], drain[3])
        m.wire(3, strip[0], strip[3] - 1.0, strip[2], gate[3] - CLEAR_RAIL)
        m.vias(2, strip[0], gate[1], strip[2], gate[3] - CLEAR_RAIL)
        load_pin(m, b[f"{load}_p"], net, strip)

    # Outputs: drain bus up to tank 3's strip
    strip = b["tank3"].pin("outp")
    drain = b["s3"].pin("outp")
    m.wire(3, strip[0], drain[1], strip[2], strip[1] + 1.0)
    m.vias(2, strip[0], drain[1], strip[2], drain[3])
    load_pin(m, b["rload3_p"], "outp", strip)

    # Tails
    rail = b["s2"].pin("t2")
    strip = b["tail2_p"].pin("t2")
    m.wire(4, strip[0], rail[1], rail[2], rail[3])
    m.vias(3, rail[0], rail[1], rail[2], rail[3])
    rail = b["s3"].pin("t3")
    strip = b["tail3_p"].pin("t3")
    m.wire(4, rail[0], rail[1], rail[2], strip[3])
    m.vias(3, rail[0], rail[1], rail[2], rail[3])
    pin = b["rt3_p"].pin("t3")
    m.wire(4, strip[2] - 1.0, strip[1], pin[0] + 2.0, strip[3])
    m.wire(4, pin[0], strip[1], pin[0] + 2.0, pin[3])
    m.stack((pin[0], pin[1], pin[0] + 2.0, pin[3]), 1, 4)

    # Stage-3 tail ground along the top
    strip = b["tail3_p"].pin("vss3")
    vss3 = w(3, strip[0], strip[1], -strip[0], strip[3])
    pin = b["rt3_p"].pin("vss3")
    m.wire(3, pin[0], pin[1], pin[2], strip[1])
    m.stack((pin[0], pin[1], pin[2], pin[3]), 1, 3)

    # Rail: the bank's strip runs in on met4 to the stage-1 load and the
    # gate bias, and up on met4 to the stage-2 load
    strip = b["bypass_vreg_p"].pin("vreg")
    pin = b["rload1_p"].pin("vreg")
    vreg = m.wire(4, strip[0], strip[1], pin[2], strip[3])
    m.stack(pin, 1, 4)
    m.wire(4, pin[0], pin[1], pin[2], strip[3])
    pin = b["rbias_p"].pin("vreg")
    m.stack((pin[0], pin[1], pin[2], pin[3]), 1, 4)
    m.wire(4, pin[0], pin[1], pin[2], strip[3])

    # The stage-2 load's riser is met5, so that it crosses the t2 link. The
    # two sides of each supply are joined on met5 across a stage row, which
    # is a mirror image, never across a tank, which is not.
    pin = b["rload2_p"].pin("vreg")
    m.stack(pin, 1, 5)
    x = b["rload2_p"].x0 - 0.3 - RISER
    m.stack((x, strip[1], x + RISER, strip[3]), 4, 5)
    m.wire(5, x, strip[1], x + RISER, pin[3])
    m.wire(5, x, pin[1], pin[2], pin[3])
    cross = cross_bars(b["s2"], b["s3"])
    wire(core, 5, x, cross["vreg"][1], -x, cross["vreg"][3])

    # Supplies: the vdd bar on met5 reaches over the drop and both damping
    # rows, whose vdd pins meet on met5. The bank strip reaches the lower
    # row on met4, and the upper row through a strap at the column's edge.
    drop, lower, upper = b["rd3_p"], b["rvdd_lower_p"], b["rvdd_upper_p"]
    strip = b["bypass_vdd_p"].pin("vdd_bank_p")
    bar = wire(core, 5, strip[0] + 2.0, cross["vdd"][1], -strip[0] - 2.0, cross["vdd"][3])
    m.stack(drop.pin("vdd"), 1, 5)
    low, high = lower.pin("vdd"), upper.pin("vdd")
    m.stack(low, 1, 5)
    m.stack(high, 1, 5)
    m.wire(5, low[0], low[1], low[2], high[3])
    pin = lower.pin("vdd_bank_p")
    m.stack(pin, 1, 4)
    m.wire(4, pin[0], strip[1], pin[2], pin[3])
    pin = upper.pin("vdd_bank_p")
    edge = -SIDE - 1.0
    m.stack(pin, 1, 4)
    m.wire(4, pin[0], pin[1], edge, pin[3])
    m.wire(4, edge - STRAP, strip[1], edge, pin[3])

    # Stage-3 supply: the drop meets the bank strip on met4, and a met5 rail
    # runs in from the strip to the output loads
    strip = b["bypass_vdd3_p"].pin("vdd3")
    pin = drop.pin("vdd3")
    m.stack(pin, 1, 4)
    m.wire(4, pin[0], pin[1], pin[2], strip[3])
    load = b["rload3_p"].pin("vdd3")
    vdd3 = m.wire(5, strip[0], strip[1] - 0.2, load[2], strip[1] + 1.8)
    m.stack((strip[0], strip[1], strip[0] + 20.0, strip[3]), 4, 5)
    m.stack(load, 1, 5)
    m.wire(5, load[0], vdd3[1], load[2], load[3])
    x = b["rt3_p"].x1 + 2.0
    m.wire(5, x, cross["vdd3"][1], x + 2.0, vdd3[3])
    wire(core, 5, x, cross["vdd3"][1], -x, cross["vdd3"][3])

    # Ground: spines with the bottom bar, bank strips, rings and the tail
    # resistors that carry current
    spine = m.wire(3, -SPINE[1], BOTTOM_BAR[0], -SPINE[0], b["bypass_vdd3_p"].pin("vss")[3])
    w(2, -SPINE[1], BOTTOM_BAR[0], SPINE[1], BOTTOM_BAR[1])
    m.vias(2, -SPINE[1], BOTTOM_BAR[0], -SPINE[0], BOTTOM_BAR[1])
    for name in ("bypass_vreg_p", "bypass_vdd_p", "bypass_vdd3_p"):
        strip = b[name].pin("vss")
        m.wire(3, strip[0], strip[1], -SPINE[0], strip[3])
    strip = b["tail2_p"].pin("vss")
    m.wire(3, -SPINE[0], strip[1] + 4.0, strip[2], strip[1] + 7.0)
    for name in ("s1", "s2", "s3"):
        pad = b[name].pin("vss")
        m.wire(2, -SPINE[1], pad[3] - 2.0, pad[2], pad[3])
        m.vias(2, -SPINE[1], pad[3] - 2.0, -SPINE[0], pad[3])
    for name in ("rt1", "rrep"):
        ring = b[name].pin("vss", 0)
        m.wire(2, ring[0], BOTTOM_BAR[0], ring[2], ring[3])
        m.vias(1, *ring)

    # Ports
    ports = {
        "in1p": (3, b["cin_p"].pin("in1p")), "in1n": (3, b["cin_n"].pin("in1n")),
        "s1p": (3, b["s1"].pin("s1p")), "s1n": (3, b["s1"].pin("s1n")),
        "t1": (1, b["rt1"].pin("t1")),
        "d1p": (4, b["tank1"].pin("d1p", 1)), "d1n": (4, b["tank1"].pin("d1n", 1)),
        "d2p": (4, b["tank2"].pin("d2p", 1)), "d2n": (4, b["tank2"].pin("d2n", 1)),
        "t2": (4, b["tail2_p"].pin("t2")),
        "outp": (4, b["tank3"].pin("outp", 1)), "outn": (4, b["tank3"].pin("outn", 1)),
        "t3": (4, b["tail3_p"].pin("t3")),
        "vreg": (4, vreg),
        "rep": (3, b["s1"].pin("rep")),
        "vdd": (5, bar),
        "vss": (3, spine),
        "vdd3": (5, vdd3),
        "vss3": (3, vss3),
    }
    for net, (level, rect) in ports.items():
        port(core, net, level, rect)


def cross_bars(s2, s3):
    """Met5 bars of the supplies across the axis: vreg over stage 2, vdd and
    vdd3 over stage 3, 1.6 um apart."""
    middle = (s2.y0 + s2.y1) / 2
    return {"vreg": (0, middle - 1.0, 0, middle + 1.0),
            "vdd": (0, s3.y0 + 0.2, 0, s3.y0 + 2.2),
            "vdd3": (0, s3.y0 + 3.8, 0, s3.y0 + 5.8)}


def load_pin(m, load, net, strip):
    """A load's drain-side pin across to its tank strip on met3."""
    pin = load.pin(net)
    m.stack(pin, 1, 3)
    m.wire(3, pin[0], pin[1], strip[0] + 1.0, pin[3])


def main():
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    core = lib.new_cell("orcette_core")
    blocks = place(lib, core)
    wire_core(core, blocks)
    folder = ROOT / "build" / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    lib.write_gds(folder / "orcette_core.gds")
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"orcette_core: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
