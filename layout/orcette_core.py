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


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
class Placed:
    """A block placed in the core, with its pins in core coordinates."""

    def __init__(self, core, block, x, y, rotation=0, reflect=False):
        cell, pins = block
        ref = gdstk.Reference(cell, (0, 0), rotation=rotation * math.pi / 2,
                              x_reflection=reflect)
        (bx0, by0), _ = ref.bounding_box()
        self.origin = (snap(x - bx0), snap(y - by0))
        ref.origin = self.origin
        core.add(ref)
        (self.x0, self.y0), (self.x1, self.y1) = ref.bounding_box()
        self.rotation, self.reflect = rotation, reflect
        self.pins = {net: [(self.level(layer), self.transform(rect)) for layer, _, rect in shapes]
                     for net, shapes in pins.items()}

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
        return self.pins[net][index]



# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
AXIS = 100.0            # x of the stage column's axis
GATE_CHANNEL = 10.0     # input MIMs to stage 1
DRAIN_CHANNEL = 12.0    # stage 1 to 2 and 2 to 3
OUT_CHANNEL = 10.0      # stage 3 to the output tank
RIGHT = 165.0           # left edge of the tail and replica column


def size_of(block, rotation=0, reflect=False):
    ref = gdstk.Reference(block[0], rotation=rotation * math.pi / 2, x_reflection=reflect)
    (x0, y0), (x1, y1) = ref.bounding_box()
    return x1 - x0, y1 - y0


def place(lib, core):
    blocks = {}

    def put(name, block, x, y, **how):
        blocks[name] = Placed(core, block, x, y, **how)
        return blocks[name]

    def on_axis(name, block, y, **how):
        return put(name, block, AXIS - size_of(block, **how)[0] / 2, y, **how)

    # Stage column, bottom to top
    cin = on_axis("cin", mims.input_coupling(lib), 0)
    s1 = on_axis("s1", arrays.stage1_array(lib), cin.y1 + GATE_CHANNEL)
    s2 = on_axis("s2", arrays.stage2_array(lib), s1.y1 + DRAIN_CHANNEL)
    s3 = on_axis("s3", arrays.stage3_array(lib), s2.y1 + DRAIN_CHANNEL)
    tank3 = on_axis("tank3", mims.tank3(lib), s3.y1 + OUT_CHANNEL)
    put("rload3", resistors.orcette_rload3(lib), tank3.x1 + 4, tank3.y0)

    # Tanks turned a quarter, so that their strips stand beside the drain
    # channels, with the loads and the gate bias between them and stage 1
    block = mims.tank1(lib)
    tank1 = put("tank1", block, 2, (s1.y1 + s2.y0 - size_of(block, rotation=1)[1]) / 2,
                rotation=1)
    block = mims.tank2(lib)
    put("tank2", block, tank1.x1 + 3, (s2.y1 + s3.y0 - size_of(block, rotation=1)[1]) / 2,
        rotation=1)
    block = resistors.orcette_rload1(lib)
    put("rload1", block, tank1.x1 + 12, s1.y1 - 2.5 - size_of(block, reflect=True)[1],
        reflect=True)
    block = resistors.orcette_rbias(lib)
    put("rbias", block, cin.x0 - 8 - size_of(block)[0],
        s1.y0 - 5.3 - size_of(block, reflect=True)[1], reflect=True)
    block = resistors.orcette_rload2(lib)
    put("rload2", block, s2.x1 + 3, s2.y1 - 3.5 - size_of(block, reflect=True)[1],
        reflect=True)

    # Neutralization beside stage 1, tails and replica source to the right
    put("cneut", mims.neutralization(lib), s1.x1 + 3, s1.y0 + 2.7)
    put("rt1", resistors.tail_damping(lib, "t1"), RIGHT, 0)
    put("rrep", resistors.orcette_rrep(lib), RIGHT, 12)
    put("tail2", mims.tail2(lib), RIGHT, 90)
    tail3 = put("tail3", mims.tail3(lib), RIGHT, 126)
    put("rt3", resistors.tail_damping(lib, "t3"), tail3.x1 + 6, tail3.y0 + 14)

    # Bypass under the whole core
    block = mims.bypass_vreg(lib)
    depth = size_of(block)[1] + 4.3
    put("bypass_vreg", block, 0, -depth)
    put("bypass_vdd", mims.bypass_vdd(lib), size_of(block)[0] + 5, -depth)
    return blocks


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
def interstage(core, b, p, n, lower, upper, tank, load, n_y, p_end, n_end):
    """Drains of one stage to the gates of the next, the turned tank on the
    left and the load between. The p side is the lower stage's met2 drain
    bar, run out to the tank and tied up to the next gate bar by two met2
    straps; the n side is a met3 bar at n_y that meets every stub. Returns
    both bars."""
    p_bar = b[lower].pin(p)[1]
    strip = b[tank].pin(p)[1]
    wire(core, 2, strip[0] + 0.2, p_bar[1], p_end, p_bar[3])
    vias(core, 2, (strip[0] + 0.2, p_bar[1], strip[2] - 0.2, p_bar[3]))
    gate = b[upper].pin(p)[1]
    for x in (max(p_bar[0], gate[0]) + 1, min(p_bar[2], gate[2]) - 4):
        wire(core, 2, x, p_bar[3], x + 3, gate[1])
    pin = b[load].pin(p)[1]
    wire(core, 1, pin[0], pin[1], pin[2], p_bar[3])
    vias(core, 1, (pin[0], p_bar[1], pin[2], p_bar[3]))

    n_bar = wire(core, 3, b[tank].pin(n)[1][0] + 0.1, n_y, n_end, n_y + 2)
    for _, stub in b[lower].pins[n]:
        wire(core, 3, stub[0], stub[3], stub[2], n_bar[1])
    for _, stub in b[upper].pins[n]:
        wire(core, 3, stub[0], n_bar[3], stub[2], stub[1])
    pin = b[load].pin(n)[1]
    wire(core, 1, pin[0], pin[1], pin[2], n_bar[3])
    stack(core, (pin[0], n_bar[1], pin[2], n_bar[3]), 1, 3)
    return p_bar, n_bar


def wire_core(core, b):
    def w(level, *rect):
        return wire(core, level, *rect)

    def v(k, *rect):
        vias(core, k, rect)

    # Stage-1 gates, from the input MIMs and bias below, entering stage 1
    # from the bottom so that they stay clear of the drains. The MIMs' gate
    # strips are met4, and met3 keeps 1.34 um from their capm, which Magic
    # asks of any met3 but the plate's own bottom.
    gp_bar = b["s1"].pin("gp")[1]
    strip = b["cin"].pin("gp")[1]
    gp_block = w(3, gp_bar[0] + 2, strip[3] + 0.16, gp_bar[0] + 14, gp_bar[3])
    w(4, gp_block[0], strip[1], gp_block[2], gp_block[1] + 1.6)
    v(3, gp_block[0], gp_block[1], gp_block[2], gp_block[1] + 1.6)
    v(2, gp_block[0], gp_bar[1], gp_block[2], gp_bar[3])
    gp_bias = b["rbias"].pin("gp")[1]
    w(2, gp_bias[0], gp_bias[3] - 1.8, gp_block[0] + 3, gp_bias[3])
    v(1, gp_bias[0], gp_bias[3] - 1.8, gp_bias[2], gp_bias[3])
    v(2, gp_block[0], gp_bias[3] - 1.8, gp_block[0] + 3, gp_bias[3])

    gn_bias = b["rbias"].pin("gn")[1]
    stack(core, (gn_bias[0], gn_bias[1], gn_bias[2], gn_bias[3] - 2.1), 1, 4)
    cn = b["cneut"]
    gn_y = b["cin"].y1 + 4.2
    gn_bar = w(4, gn_bias[0], gn_y, cn.pin("gn")[1][2] - 1.1, gn_y + 2)
    w(4, gn_bias[0], gn_bias[1], gn_bias[2], gn_bar[3])
    left, right = (r for _, r in b["s1"].pins["gn"])
    for stub in (left, right):
        w(3, stub[0], gn_bar[1] - 0.5, stub[2], stub[1])
        v(3, stub[0], gn_bar[1], stub[2], gn_bar[3])
    w(4, right[0], b["cin"].pin("gn")[1][1], right[2], gn_bar[3])

    # Neutralization plates beside stage 1
    w(2, gp_bar[2], gp_bar[1], cn.pin("gp")[1][0] + 4.2, gp_bar[3])
    rect = w(3, cn.pin("gp")[1][0] + 0.7, gp_bar[1], cn.pin("gp")[1][0] + 4.2, cn.pin("gp")[1][3])
    v(2, rect[0], gp_bar[1], rect[2], gp_bar[3])
    rect = w(3, cn.pin("gn")[1][0] + 0.6, gn_bar[1], gn_bar[2], cn.pin("gn")[1][3])
    v(3, rect[0], gn_bar[1], rect[2], gn_bar[3])

    # Stage-1 drains, stage-2 gates, tank 1, load 1, neutralization tops
    d1p_bar, d1n_bar = interstage(core, b, "d1p", "d1n", "s1", "s2", "tank1", "rload1",
                                  b["s1"].y1 + 5, cn.pin("d1p")[1][2], cn.pin("d1n")[1][2])
    pin = cn.pin("d1p")[1]
    w(4, pin[0], pin[1], pin[2], d1p_bar[3])
    stack(core, (pin[0], d1p_bar[1], pin[2], d1p_bar[3]), 2, 4)
    pin = cn.pin("d1n")[1]
    w(4, pin[0], pin[1], pin[2], d1n_bar[3])
    v(3, pin[0], d1n_bar[1], pin[2], d1n_bar[3])

    # Stage-2 drains, stage-3 gates, tank 2, load 2
    load = b["rload2"]
    interstage(core, b, "d2p", "d2n", "s2", "s3", "tank2", "rload2",
               b["s2"].y1 + 4.2, load.pin("d2p")[1][2], load.pin("d2n")[1][2])

    # Stage-3 drains, output tank and dampers
    tank3, load = b["tank3"], b["rload3"]
    outn_bar = w(3, b["s3"].pin("outn")[1][0], tank3.y0 - 2, load.pin("outn")[1][2], tank3.y0)
    for _, stub in b["s3"].pins["outn"]:
        w(3, stub[0], stub[3], stub[2], outn_bar[1])
    pin = load.pin("outn")[1]
    w(1, pin[0], outn_bar[1], pin[2], pin[3])
    stack(core, (pin[0], outn_bar[1], pin[2], outn_bar[3]), 1, 3)

    outp_bar = b["s3"].pin("outp")[1]
    strip = tank3.pin("outp", 1)[1]
    stack(core, (outp_bar[0] + 0.5, outp_bar[1], outp_bar[0] + 3.5, outp_bar[3]), 2, 4)
    w(4, outp_bar[0] + 0.5, outp_bar[1], outp_bar[0] + 3.5, strip[3])
    w(4, outp_bar[0] + 0.5, strip[1], strip[0], strip[3])
    pin = load.pin("outp")[1]
    stack(core, (pin[0], pin[1] + 0.56, pin[2], pin[3]), 1, 4)
    w(4, strip[2] + 1.75, pin[1] + 0.56, pin[2], pin[1] + 2.56)
    w(4, strip[2] + 1.75, pin[1] + 0.56, strip[2] + 3.75, strip[3])
    w(4, strip[2], strip[1], strip[2] + 3.75, strip[3])

    # Tails
    t2 = b["s2"].pin("t2", 1)[1]
    v(3, *t2)
    strip = b["tail2"].pin("t2")[1]
    x = b["s3"].x1 + 1
    w(4, t2[0], t2[1], x + 2, t2[3])
    w(4, x, t2[1], x + 2, strip[3])
    w(4, x, strip[1], strip[0], strip[3])
    t3 = b["s3"].pin("t3", 2)[1]
    v(3, *t3)
    strip = b["tail3"].pin("t3")[1]
    x = strip[0] - 7.6
    w(4, t3[0], t3[1], x + 2, t3[3])
    w(4, x, t3[1], x + 2, strip[3])
    w(4, x, strip[1], strip[0], strip[3])
    pin = b["rt3"].pin("t3")[1]
    stack(core, (pin[0] + 0.2, pin[1] + 0.2, pin[0] + 3.4, pin[3] - 0.2), 1, 4)
    w(4, pin[0] + 0.2, pin[1] + 0.2, pin[0] + 3.4, strip[3])
    w(4, strip[2], strip[1], pin[0] + 3.4, strip[3])

    # Replica and stage-1 sources
    pin = b["s1"].pin("rep")[1]
    stack(core, (pin[0], d1p_bar[1] - 0.24, pin[2], d1p_bar[3] - 0.24), 3, 5)
    rep = w(5, pin[0], d1p_bar[1] - 0.24, RIGHT + 35, d1p_bar[3] - 0.24)
    pin = b["s1"].pin("src")[1]
    stack(core, (pin[0], pin[1] + 1.16, pin[2], pin[1] + 3.16), 3, 5)
    x = b["rrep"].x0 + 10.5
    w(5, pin[0], pin[1] + 1.16, x + 2, pin[1] + 3.16)
    strip = b["rrep"].pin("src")[1]
    w(5, x, strip[1] + 0.2, x + 2, pin[1] + 3.16)
    stack(core, (x, strip[1] + 0.2, x + 2, strip[3] - 0.2), 1, 5)
    s1p = stack(core, b["s1"].pin("s1p", 0)[1], 3, 5)
    s1n = stack(core, b["s1"].pin("s1n", 1)[1], 3, 5)
    strip = b["rt1"].pin("t1")[1]
    t1 = stack(core, (strip[0] + 0.2, strip[1] + 0.2, strip[0] + 3.4, strip[3] - 0.2), 1, 5)

    # Rail
    vreg_x = (b["rload1"].x0 + 4.1, b["rload1"].x0 + 8.1)
    vreg_y = (b["s2"].y0 + 1.16, b["s2"].y0 + 3.66)
    strip = b["bypass_vreg"].pin("vreg")[1]
    w(5, vreg_x[0], strip[1], vreg_x[1], vreg_y[1])
    v(4, vreg_x[0], strip[1], vreg_x[1], strip[3])
    pin = b["rbias"].pin("vreg")[1]
    stack(core, pin, 1, 5)
    w(5, vreg_x[0], pin[1], pin[2], pin[3])
    pin = b["rload1"].pin("vreg")[1]
    stack(core, pin, 1, 5)
    pin = b["rload2"].pin("vreg")[1]
    w(1, pin[0], vreg_y[0], pin[2], pin[3])
    stack(core, (pin[0], vreg_y[0], pin[2], vreg_y[1]), 1, 5)
    w(5, vreg_x[0], vreg_y[0], pin[2], vreg_y[1])

    # Supply
    pin = b["rload3"].pin("vdd")[1]
    vdd = stack(core, (pin[0] + 3.145, pin[1], pin[2], pin[3]), 1, 5)
    strip = b["bypass_vdd"].pin("vdd")[1]
    x = strip[2] - 8.8
    w(5, vdd[0], vdd[1], x + 4, vdd[3])
    w(5, x, strip[1], x + 4, vdd[3])
    v(4, x, strip[1], x + 4, strip[3])

    # Ground: bypass plates, tail plates and the resistors that carry current
    spine = (b["bypass_vdd"].x1 + 4.6, b["bypass_vdd"].x1 + 7.6)
    low = b["bypass_vreg"].pin("vss")[1]
    w(3, low[2], low[1], spine[1], low[3])
    for name in ("tail2", "tail3"):
        strip = b[name].pin("vss")[1]
        w(3, strip[2], strip[1], spine[1], strip[3])
    for name in ("rt1", "rrep", "rt3"):
        strip = b[name].pin("vss", 2)[1]
        pad = stack(core, (strip[2] - 6, strip[1] + 0.3, strip[2] - 1, strip[3] - 0.3), 1, 3)
        w(3, pad[0], pad[1], spine[1], pad[3])
    top = b["tail3"].pin("vss")[1][3]
    w(3, spine[0], low[1], spine[1], top)

    # Ports
    ports = {
        "in1p": (3, b["cin"].pin("in1p")[1]), "in1n": (3, b["cin"].pin("in1n")[1]),
        "s1p": (5, s1p), "s1n": (5, s1n), "t1": (5, t1),
        "d1p": (4, b["tank1"].pin("d1p", 1)[1]), "d1n": (4, b["tank1"].pin("d1n", 1)[1]),
        "d2p": (4, b["tank2"].pin("d2p", 1)[1]), "d2n": (4, b["tank2"].pin("d2n", 1)[1]),
        "t2": (4, b["tail2"].pin("t2")[1]),
        "outp": (4, tank3.pin("outp", 1)[1]), "outn": (4, tank3.pin("outn", 1)[1]),
        "t3": (4, b["tail3"].pin("t3")[1]),
        "vreg": (5, (vreg_x[0], b["rbias"].y0 + 6, vreg_x[1], b["rbias"].y0 + 10)),
        "rep": (5, (rep[2] - 4, rep[1], rep[2], rep[3])),
        "vdd": (5, vdd),
        "vss": (3, (low[0], low[1], spine[1], low[3])),
    }
    for net, (level, rect) in ports.items():
        port(core, net, level, rect)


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
