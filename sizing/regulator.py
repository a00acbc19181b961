#----------------------------------------------------------------
# regulator.py   rail regulator sizing from gm/ID tables
#----------------------------------------------------------------
import math
import os

import numpy as np

from trim_dac import reference_scale

TYPICAL  = "tt_27C_1v80"
HEADROOM = "ss_n40C_1v62"

TABLE_WIDTH = 10.0
COLUMNS     = ("vgs", "id", "gm", "gds", "cgg", "cgd")

# Design choices
TAIL_LENGTH    = 1
TAIL_GM_ID     = 19
PAIR_LENGTH    = 4
PAIR_WIDTH     = 80                 # for offset, not for gm/ID
MIRROR_LENGTH  = 1
MIRROR_WIDTH   = 80                 # for offset
MIRROR_FINGER  = 5
PMOS_LENGTH    = 0.35
PASS_FINGER    = 5
PASS_FINGERS   = 100
FINGER_STEP    = 10
MILLER_UNIT    = 1e-12
NULLING_WIDTH  = 5.73

# Rail load at tt, code 10000b, as the stand-in presents it
RAIL_LOAD = {"gm1": 50e-3, "gm2": 39e-3, "rbias": 20e3, "cg1": 3.3e-12, "cout": 21e-12}

# MIM and high-poly constants of the kit
MIM_DENSITY       = 2.0e-15
MIM_EDGE          = 0.15
POLY_SHEET        = 325.0
POLY_HEAD         = 345.8
POLY_EXTRA_LENGTH = 0.247
POLY_HEAD_WIDTH   = 0.1558


class Table:
    def __init__(self, root, corner, device, bias, length):
        name = f"{device}_{bias}_nf2_l{length:g}.txt"
        data = np.loadtxt(os.path.join(root, corner, name), skiprows=1)
        for index, column in enumerate(COLUMNS):
            setattr(self, column, data[:, index])
        self.device = device
        self.length = length

    def at_vgs(self, vgs):
        return {column: float(np.interp(vgs, self.vgs, getattr(self, column)))
                for column in COLUMNS}

    # Densities are per um of width
    def at_density(self, density):
        current = np.log(np.maximum(self.id, 1e-30))
        vgs = float(np.interp(math.log(density * TABLE_WIDTH), current, self.vgs))
        return self.at_vgs(vgs)

    def at_gm_id(self, gm_id):
        # Search above the weak-inversion peak, where gm/ID falls with VGS
        ratio = self.gm / np.maximum(self.id, 1e-30)
        peak = int(np.argmax(np.where(self.vgs > 0.1, ratio, 0)))
        falling = ratio[peak:]
        vgs = float(np.interp(gm_id, falling[::-1], self.vgs[peak:][::-1]))
        return self.at_vgs(vgs)


def junctions(w, nf):
    wf = w / nf
    drains = math.floor((nf + 1) / 2)
    sources = math.floor((nf + 2) / 2)
    return {
        "ad": drains * wf * 0.29,
        "as": sources * wf * 0.29,
        "pd": 2 * drains * (wf + 0.29),
        "ps": 2 * sources * (wf + 0.29),
    }


def device(name, model, w, l, nf, point, current):
    scale = current / point["id"]
    entry = {
        "name": name,
        "model": "sky130_fd_pr__" + model,
        "w": w,
        "l": l,
        "nf": nf,
        "id": current,
        "vgs": point["vgs"],
        "gm": point["gm"] * scale,
        "gds": point["gds"] * scale,
        "cgg": point["cgg"] * w / TABLE_WIDTH,
    }
    entry.update(junctions(w, nf))
    return entry


def round_up(value, step):
    return step * math.ceil(value / step - 1e-9)


def load_admittance(frequency, load):
    s = 2j * math.pi * frequency
    tau = load["rbias"] * load["cg1"]
    return load["gm2"] + load["gm1"] / (1 + s * tau) + s * load["cout"]


def size_regulator(table_root, ibias=20e-6, rail_current=6.1e-3, top_current=8.0e-3, load=None,
                   vreg_headroom=0.81, vdd_min=1.62, vds_pair_min=0.2, body_shift=0.04,
                   crossover=3e6):
    load = load or RAIL_LOAD
    branch = ibias / 2
    cold_scale = reference_scale(-40)

    # Bias mirror and tail
    # The tail sits near 0.2 V, well below the 1.8 V of the sat table, so the
    # table understates its gds.
    tail_table = Table(table_root, TYPICAL, "nfet_01v8", "sat", TAIL_LENGTH)
    tail_density = tail_table.at_gm_id(TAIL_GM_ID)["id"] / TABLE_WIDTH
    tail_w = round_up(ibias / tail_density, FINGER_STEP)
    tail_nf = int(tail_w / FINGER_STEP)
    diode_table = Table(table_root, TYPICAL, "nfet_01v8", "diode", TAIL_LENGTH)
    diode_point = diode_table.at_density(ibias / tail_w)
    tail_point = tail_table.at_density(ibias / tail_w)

    # Input pair, its width set by offset
    pair_table = Table(table_root, TYPICAL, "nfet_01v8_lvt", "diode", PAIR_LENGTH)
    pair_w = PAIR_WIDTH
    pair_nf = int(pair_w / FINGER_STEP)
    pair_point = pair_table.at_density(branch / pair_w)

    # Mirror, its width set by offset, checked against the cold headroom
    # xm2 drain is the pass gate, so VSG of the mirror must leave
    # vds_pair_min across xm2 with the rail at its highest cold value.
    # The tables hold VSB = 0, and body_shift adds the threshold rise of
    # the pair with its source near 0.23 V.
    pair_cold = Table(table_root, HEADROOM, "nfet_01v8_lvt", "diode", PAIR_LENGTH)
    pair_vgs_cold = pair_cold.at_density(branch * cold_scale / pair_w)["vgs"] + body_shift
    tail_cold = vreg_headroom - pair_vgs_cold
    vsg_max = vdd_min - tail_cold - vds_pair_min
    mirror_w = MIRROR_WIDTH
    mirror_cold = Table(table_root, HEADROOM, "pfet_01v8", "diode", MIRROR_LENGTH)
    vsg_cold = mirror_cold.at_density(branch * cold_scale / mirror_w)["vgs"]
    if vsg_cold > vsg_max:
        raise ValueError(f"mirror VSG {vsg_cold:.3f} V at ss, -40 C is over {vsg_max:.3f} V")
    mirror_table = Table(table_root, TYPICAL, "pfet_01v8", "diode", MIRROR_LENGTH)
    mirror_point = mirror_table.at_density(branch / mirror_w)

    # Pass device, in instances of PASS_FINGERS fingers that each carry the
    # branch current at the rail current of the top code
    pmos_table = Table(table_root, TYPICAL, "pfet_01v8", "diode", PMOS_LENGTH)
    pass_instances = round(top_current / branch / PASS_FINGERS)
    pass_w = PASS_FINGER * PASS_FINGERS
    pass_current = rail_current / pass_instances
    pass_point = pmos_table.at_density(pass_current / pass_w)

    devices = [
        device("xm5", "nfet_01v8", tail_w, TAIL_LENGTH, tail_nf, diode_point, ibias),
        device("xm6", "nfet_01v8", tail_w, TAIL_LENGTH, tail_nf, tail_point, ibias),
        device("xm1", "nfet_01v8_lvt", pair_w, PAIR_LENGTH, pair_nf, pair_point, branch),
        device("xm2", "nfet_01v8_lvt", pair_w, PAIR_LENGTH, pair_nf, pair_point, branch),
        device("xm3", "pfet_01v8", mirror_w, MIRROR_LENGTH, int(mirror_w / MIRROR_FINGER),
               mirror_point, branch),
        device("xm4", "pfet_01v8", mirror_w, MIRROR_LENGTH, int(mirror_w / MIRROR_FINGER),
               mirror_point, branch),
    ]
    for index in range(pass_instances):
        devices.append(device(f"xmp{index + 1}", "pfet_01v8", pass_w, PMOS_LENGTH,
                              PASS_FINGERS, pass_point, pass_current))

    # Loop estimates
    pair_gm = devices[3]["gm"]
    first_gain = pair_gm / (devices[3]["gds"] + devices[5]["gds"])
    pass_gm = pass_instances * devices[6]["gm"]
    pass_gds = pass_instances * devices[6]["gds"]
    gate_cap = pass_instances * devices[6]["cgg"]

    # Miller capacitor from the crossover target
    # Solve gm1 |A2| / (2 pi fc) = Cg + Cc (1 + |A2|), with A2 taken at fc.
    second_gain = abs(pass_gm / (load_admittance(crossover, load) + pass_gds))
    cc_exact = (pair_gm * second_gain / (2 * math.pi * crossover) - gate_cap) / (1 + second_gain)
    cc_units = max(1, round(cc_exact / MILLER_UNIT))
    cc_side = math.sqrt(MILLER_UNIT / MIM_DENSITY) - MIM_EDGE
    cc = cc_units * MILLER_UNIT

    # Nulling resistor puts the Miller zero on the output pole
    rz_exact = (1 + load["cout"] / cc) / pass_gm
    head = POLY_HEAD / (NULLING_WIDTH + POLY_HEAD_WIDTH)
    rz_l = round((rz_exact - head) * NULLING_WIDTH / POLY_SHEET - POLY_EXTRA_LENGTH, 1)
    rz = head + POLY_SHEET * (rz_l + POLY_EXTRA_LENGTH) / NULLING_WIDTH

    crossover_estimate = pair_gm * second_gain / (2 * math.pi * (gate_cap + cc * (1 + second_gain)))
    compensation = {
        "cc": cc,
        "cc_units": cc_units,
        "cc_unit_w": round(cc_side, 1),
        "cc_unit_l": round(cc_side, 1),
        "rz": rz,
        "rz_w": NULLING_WIDTH,
        "rz_l": rz_l,
        "first_stage_gain": first_gain,
        "pass_gain_dc": pass_gm / (load["gm1"] + load["gm2"] + pass_gds),
        "gate_cap": gate_cap,
        "crossover": crossover_estimate,
    }
    return {"devices": devices, "compensation": compensation}


if __name__ == "__main__":
    import sys
    result = size_regulator(sys.argv[1] if len(sys.argv) > 1 else "sizing/tables")
    for entry in result["devices"]:
        print(f"{entry['name']:5s} {entry['model']:28s} w={entry['w']:<6g} l={entry['l']:<5g} nf={entry['nf']:<4d}"
              f" id={entry['id'] * 1e6:8.2f}u gm={entry['gm'] * 1e3:8.4f}m gds={entry['gds'] * 1e6:8.3f}u"
              f" cgg={entry['cgg'] * 1e15:8.1f}f vgs={entry['vgs']:.3f}")
    for key, value in result["compensation"].items():
        print(f"{key:18s} {value:.4g}")
