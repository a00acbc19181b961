# ----------------------------------------------------------------------------
# trim_dac.py   gm/ID sizing of the replica current DAC
# ----------------------------------------------------------------------------

import math
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"
CORNER = "tt_27C_1v80"
HEADROOM_CORNER = "ss_n40C_1v62"

# Table device width
TABLE_WIDTH = 10.0

# Currents at 27 C
REFERENCE = 20e-6
PTAT_FRACTION = 0.8
REPLICA_UNITS = 4
REPLICA = REPLICA_UNITS * 6 * REFERENCE
UNIT = REPLICA / 48
NMOS_UNIT = REFERENCE / 4
BASE_UNITS = 32
BIT_UNITS = (1, 2, 4, 8, 16)
REFERENCE_UNITS = 2
IBIAS_UNITS = 2

# Design targets
UNIT_LENGTH = 1.0
UNIT_FINGERS = 4
UNIT_GM_ID = 13.0
CASCODE_LENGTH = 0.5
CASCODE_GM_ID = 15.0
NMOS_LENGTH = 4.0
NMOS_GM_ID = 13.0
INPUT_LENGTH = 1.0
INPUT_GM_ID = 22.0
INPUT_FINGERS = 8
BIAS_LENGTH = 2.0

# The cascode's body effect takes about 0.1 V of this step, which leaves about
# 0.3 V across the unit sources at 27 C and 0.2 V at ss and -40 C.
BIAS_STEP = 0.40
MIRROR_GATE_MINIMUM = 0.40
VDD_MINIMUM = 1.62
MIM_DENSITY = 2e-15
POLE_RATIO = 8.0

# Layout grids
WIDTH_GRID = 0.5
MIM_GRID = 5.0
SWITCH_WIDTH = 0.42
INVERTER_P_WIDTH = 0.84
SWITCH_LENGTH = 0.5
# Oxide of the thick-oxide and native models (toxe), for the switch gate load
THICK_OXIDE = 11.6e-9
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "thick_n": "sky130_fd_pr__nfet_g5v0d10v5",
    "thick_p": "sky130_fd_pr__pfet_g5v0d10v5",
    "native": "sky130_fd_pr__nfet_03v3_nvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def reference_scale(celsius):
    """The reference current at celsius over its value at 27 C: the
    PTAT_FRACTION part is proportional to absolute temperature and the rest
    is constant."""
    return 1 + PTAT_FRACTION * (celsius - 27) / 300.15


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def load_table(folder, device, bias, length):
    """Read one table as per-micron rows sorted by |VGS|."""
    name = f"{device}_{bias}_nf2_l{length:g}.txt"
    rows = []
    with open(Path(folder) / name) as handle:
        next(handle)
        for line in handle:
            vgs, drain, gm, gds, cgg, cgd = (float(x) for x in line.split())
            rows.append({
                "vgs": vgs,
                "density": drain / TABLE_WIDTH,
                "gm": gm / TABLE_WIDTH,
                "gds": gds / TABLE_WIDTH,
                "cgg": cgg / TABLE_WIDTH,
            })
    return rows


def _interpolate(rows, key, value, start_vgs=0.0):
    """First row at or above start_vgs where rows[key] crosses value."""
    for low, high in zip(rows, rows[1:]):
        if low["density"] <= 0 or high["density"] <= 0 or low["vgs"] < start_vgs:
            continue
        a, b, target = low[key], high[key], value
        if key == "density":
            a, b, target = math.log(a), math.log(b), math.log(value)
        if (a - target) * (b - target) <= 0 and a != b:
            frac = (target - a) / (b - a)
            return {k: low[k] + frac * (high[k] - low[k]) for k in low}
    raise ValueError(f"{key}={value} is outside the table")


def _with_gm_id(rows):
    for row in rows:
        row["gm_id"] = row["gm"] / row["density"] if row["density"] > 0 else 0.0
    return rows


def at_density(rows, density):
    return _interpolate(rows, "density", density)


def at_gm_id(rows, gm_id):
    """Bias point on the strong-inversion side of the gm/ID peak."""
    peak = max(rows, key=lambda row: row["gm_id"])
    return _interpolate(rows, "gm_id", gm_id, start_vgs=peak["vgs"])


def at_vgs(rows, vgs):
    return _interpolate(rows, "vgs", vgs)


def grid_up(value, grid):
    return grid * math.ceil(value / grid - 1e-9)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def _device(name, kind, w, l, nf, drain, rows):
    """One instance, with small-signal values read at its current density."""
    if drain > 0:
        point = at_density(rows, drain / w)
        gm, gds, cgg = point["gm"] * w, point["gds"] * w, point["cgg"] * w
    else:
        gm, gds = 0.0, 0.0
        cgg = rows[-1]["cgg"] * w
    return {"name": name, "model": MODELS[kind], "w": w, "l": l, "nf": nf,
            "id": drain, "gm": gm, "gds": gds, "cgg": cgg}


def _switch(name, kind, w):
    """A static switch or inverter device, which carries no current; its
    gate load is the oxide capacitance, since the tables hold only the
    1.8 V devices."""
    cgg = OXIDE_PERMITTIVITY / THICK_OXIDE * w * SWITCH_LENGTH * 1e-12
    return {"name": name, "model": MODELS[kind], "w": w, "l": SWITCH_LENGTH, "nf": 1,
            "id": 0.0, "gm": 0.0, "gds": 0.0, "cgg": cgg}


def size_trim_dac(tables=TABLES, corner=CORNER):
    """Devices of orcette_trim_dac as dicts, in netlist order.

    Currents are the on-state values at 27 C: a switched group carries its
    current whenever its trim bit is set. Values are for one instance, and
    the MIM capacitor reports its capacitance under cgg.
    """
    tables = Path(tables)
    folder = tables / corner

    def table(device, bias, length):
        return _with_gm_id(load_table(folder, device, bias, length))

    p_unit_sat = table("pfet_01v8", "sat", UNIT_LENGTH)
    p_cascode_sat = table("pfet_01v8", "sat", CASCODE_LENGTH)
    p_bias_diode = table("pfet_01v8", "diode", BIAS_LENGTH)
    n_diode = table("nfet_01v8", "diode", NMOS_LENGTH)
    n_sat = table("nfet_01v8", "sat", NMOS_LENGTH)
    lvt_sat = table("nfet_01v8_lvt", "sat", INPUT_LENGTH)

    # Unit source
    unit_density = at_gm_id(p_unit_sat, UNIT_GM_ID)["density"]
    finger_width = grid_up(UNIT / UNIT_FINGERS / unit_density, WIDTH_GRID)
    unit_width = UNIT_FINGERS * finger_width

    # Mirror gate headroom at ss and -40 C
    cold = _with_gm_id(load_table(tables / HEADROOM_CORNER, "pfet_01v8", "sat", UNIT_LENGTH))
    cold_unit = UNIT * reference_scale(-40)
    cold_vsg = at_density(cold, cold_unit / unit_width)["vgs"]
    if VDD_MINIMUM - cold_vsg < MIRROR_GATE_MINIMUM:
        raise ValueError(f"unit VSG {cold_vsg:.3f} V leaves too little room for the mirror gate")

    # Cascode, per unit of current
    cascode_density = at_gm_id(p_cascode_sat, CASCODE_GM_ID)["density"]
    cascode_width = UNIT_FINGERS * grid_up(UNIT / UNIT_FINGERS / cascode_density, WIDTH_GRID)
    cascode_vsg = at_density(p_cascode_sat, UNIT / cascode_width)["vgs"]

    # Cascode bias diode, one NMOS unit of current
    bias_vsg = cascode_vsg + BIAS_STEP
    bias_width = grid_up(NMOS_UNIT / at_vgs(p_bias_diode, bias_vsg)["density"], WIDTH_GRID)

    # NMOS mirror unit
    nmos_density = at_gm_id(n_diode, NMOS_GM_ID)["density"]
    nmos_width = grid_up(NMOS_UNIT / nmos_density, WIDTH_GRID)

    # OTA input pair, half the tail each
    # Eight fingers of the gm/ID 22 width lower VGS by about 40 mV, which the
    # tail sink needs at ss and -40 C.
    input_density = at_gm_id(lvt_sat, INPUT_GM_ID)["density"]
    input_finger = grid_up((NMOS_UNIT / 2) / input_density, WIDTH_GRID)
    input_width = INPUT_FINGERS * input_finger

    devices = []
    add = devices.append

    # Reference mirror
    for i in range(4):
        add(_device(f"xdiode{i}", "nfet", nmos_width, NMOS_LENGTH, 1, NMOS_UNIT, n_diode))
    for i in range(4):
        add(_device(f"xsink{i}", "nfet", nmos_width, NMOS_LENGTH, 1, NMOS_UNIT, n_diode))
    add(_device("xtail", "nfet", nmos_width, NMOS_LENGTH, 1, NMOS_UNIT, n_sat))
    add(_device("xbias_sink", "nfet", nmos_width, NMOS_LENGTH, 1, NMOS_UNIT, n_sat))

    # Gate amplifier
    input_sense = _device("xinput_sense", "lvt", input_width, INPUT_LENGTH, INPUT_FINGERS,
                          NMOS_UNIT / 2, lvt_sat)
    add(input_sense)
    add(_device("xinput_ref", "lvt", input_width, INPUT_LENGTH, INPUT_FINGERS, NMOS_UNIT / 2,
                lvt_sat))
    add(_device("xload_diode", "pfet", finger_width, UNIT_LENGTH, 1, NMOS_UNIT / 2, p_unit_sat))
    add(_device("xload_out", "pfet", finger_width, UNIT_LENGTH, 1, NMOS_UNIT / 2, p_unit_sat))

    # Miller capacitor
    # Unity gain is placed POLE_RATIO below the pole of the loaded mirror gate.
    input_gm = input_sense["gm"]
    reference_gm = REFERENCE_UNITS * at_density(p_unit_sat, UNIT / unit_width)["gm"] * unit_width
    gate_load = (REFERENCE_UNITS + BASE_UNITS + sum(BIT_UNITS) + IBIAS_UNITS) \
        * at_density(p_unit_sat, UNIT / unit_width)["cgg"] * unit_width
    compensation = POLE_RATIO * input_gm * gate_load / reference_gm
    side = grid_up(math.sqrt(compensation / MIM_DENSITY), MIM_GRID)
    add({"name": "xcomp", "model": MODELS["mim"], "w": side, "l": side, "nf": 1,
         "id": 0.0, "gm": 0.0, "gds": 0.0, "cgg": MIM_DENSITY * side * side})

    # Cascode bias
    add(_device("xbias_diode", "pfet", bias_width, BIAS_LENGTH, 1, NMOS_UNIT, p_bias_diode))

    # Binary sources
    bits = [(f"bit{bit}", units) for bit, units in reversed(list(enumerate(BIT_UNITS)))]
    groups = [("ref", REFERENCE_UNITS), ("base", BASE_UNITS), *bits, ("ibias", IBIAS_UNITS)]
    for group, units in groups:
        for i in range(units):
            add(_device(f"x{group}_{i}", "pfet", unit_width, UNIT_LENGTH, UNIT_FINGERS, UNIT,
                        p_unit_sat))
        add(_device(f"xcasc_{group}", "pfet", cascode_width * units, CASCODE_LENGTH,
                    UNIT_FINGERS * units, UNIT * units, p_cascode_sat))

    # Switches and drivers
    # The whole supply stands across them, so they are thick-oxide devices.
    # The pass device is native, to turn on at cascode_bias.
    for bit in reversed(range(len(BIT_UNITS))):
        add(_switch(f"xinv{bit}a_n", "thick_n", SWITCH_WIDTH))
        add(_switch(f"xinv{bit}a_p", "thick_p", INVERTER_P_WIDTH))
        add(_switch(f"xinv{bit}b_n", "thick_n", SWITCH_WIDTH))
        add(_switch(f"xinv{bit}b_p", "thick_p", INVERTER_P_WIDTH))
        add(_switch(f"xpass{bit}", "native", SWITCH_WIDTH))
        add(_switch(f"xpull{bit}", "thick_p", SWITCH_WIDTH))

    return devices


if __name__ == "__main__":
    import sys
    folder = sys.argv[1] if len(sys.argv) > 1 else TABLES
    for d in size_trim_dac(folder):
        print(f"{d['name']:14s} {d['model']:28s} w={d['w']:<6g} l={d['l']:<5g} nf={d['nf']:<3d}"
              f" id={d['id'] * 1e6:7.3f}u gm={d['gm'] * 1e6:8.2f}u gds={d['gds'] * 1e9:8.2f}n"
              f" cgg={d['cgg'] * 1e15:8.2f}f")
