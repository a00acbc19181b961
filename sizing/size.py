# ----------------------------------------------------------------------------
# size.py   Orcette sizing from the gm/ID tables
# ----------------------------------------------------------------------------
"""Run as `python3 sizing/size.py build/tables`. Prints every device,
inductor, MIM and poly resistor, then compares the sizes with circuit/ and
exits non-zero where they differ."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import regulator  # noqa: E402
import trim_dac  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt_27C_1v80"
CORNERS = ("tt_27C_1v80", "ss_n40C_1v62", "ss_85C_1v62", "ff_n40C_1v98")

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
Q = 10
DROP_MAX = 5e-3
TABLE_W = 10.0
FINGER = 2.0

# Design choices
REPLICA_DENSITY = 10e-6 / 1e-6       # A/m of width, so 10 uA/um
IREP0 = 120e-6                       # one replica unit at code 10000b
REPLICA_UNITS = 4
STAGE1_UNITS = 13
STAGE2_TARGET = 0.9e-3
STAGE3_TARGET = 1.55e-3
STAGE3_STEP = 8.0                    # um, two pairs of 2 um fingers
SUPPLY_SPAN = 1.98 - 1.62
SUPPLY_SENSITIVITY = 0.05

# Values set in simulation over the corners, with the first estimate beside
# them in the printout. The estimates ignore Cgd, neutralization and wiring.
INDUCTORS = {"lg": 13e-9, "ls": 0.5e-9, "lt1": 0.95e-9, "ld1": 2.0e-9,
             "lt2": 1.6e-9, "ld2": 1.68e-9, "lt3": 1.0e-9, "ld3": 2.0e-9}

# Kit constants (cap_mim_m3_1, res_high_po, nominal)
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15
POLY_SHEET = 325.0
POLY_HEAD = 345.8
POLY_HEAD_W = 0.1558
POLY_EXTRA_L = 0.247


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

class Table:
    """One gm/ID sweep: VGS against id, gm, gds, cgg and cgd for w = 10 um."""

    def __init__(self, root, corner, model, bias, length, fingers=5):
        path = Path(root, corner, f"{model}_{bias}_nf{fingers}_l{length:g}.txt")
        if not path.is_file():
            raise SystemExit(f"size.py: no table {path}; run make tables")
        self.vgs, self.id, self.gm, self.gds, self.cgg, self.cgd = \
            np.loadtxt(path, skiprows=1).T

    def at_vgs(self, vgs, w):
        """id, gm, gds, cgg and cgd of a device of width w at vgs."""
        scale = w / TABLE_W
        pick = lambda column: float(np.interp(vgs, self.vgs, column)) * scale
        return dict(vgs=vgs, id=pick(self.id), gm=pick(self.gm),
                    gds=pick(self.gds), cgg=pick(self.cgg), cgd=pick(self.cgd))

    def vgs_at_density(self, density):
        return float(np.interp(density * TABLE_W, self.id, self.vgs))


def junctions(w, nf):
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return dict(ad=drains * finger * 0.29, as_=sources * finger * 0.29,
                pd=2 * drains * (finger + 0.29), ps=2 * sources * (finger + 0.29))


def mosfet(name, model, w, l, point):
    return dict(name=name, model=model, w=w, l=l, nf=round(w / FINGER),
                **{k: point[k] for k in ("id", "gm", "gds", "cgg")})


def mim(w, l=None):
    l = w if l is None else l
    return MIM_DENSITY * (w + MIM_EDGE) * (l + MIM_EDGE)


def poly(w, l):
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0)
    return POLY_HEAD / (weff + POLY_HEAD_W) + POLY_SHEET * (l + POLY_EXTRA_L) / weff


def series_r(l):
    return OMEGA * l / Q


# ----------------------------------------------------------------------------
# Signal chain
# ----------------------------------------------------------------------------

def size_chain(root):
    diode = Table(root, TYPICAL, "nfet_01v8", "diode", 0.15)
    out = {"devices": [], "inductors": [], "notes": []}

    # Replica and stage 1 at one density
    w_unit = IREP0 / REPLICA_DENSITY / 1e-6
    vgs_rep = diode.vgs_at_density(REPLICA_DENSITY * 1e-6)
    replica = diode.at_vgs(vgs_rep, REPLICA_UNITS * w_unit)
    w1 = STAGE1_UNITS * w_unit
    i1 = STAGE1_UNITS * IREP0
    stage1 = diode.at_vgs(vgs_rep, w1)
    rrs = (series_r(INDUCTORS["ls"]) + 2 * parallel(series_r(INDUCTORS["lt1"]),
                                                    poly(5.73, 0.51) / 4)) \
        * STAGE1_UNITS / REPLICA_UNITS
    vreg = vgs_rep + REPLICA_UNITS * IREP0 * rrs
    out["devices"] += [mosfet("xmr", "nfet_01v8", REPLICA_UNITS * w_unit, 0.15, replica),
                       mosfet("xmd1", "nfet_01v8", 2 * FINGER, 0.15, diode.at_vgs(0, 2 * FINGER)),
                       mosfet("xmd2", "nfet_01v8", 2 * FINGER, 0.15, diode.at_vgs(0, 2 * FINGER)),
                       mosfet("xm1p", "nfet_01v8", w1, 0.15, stage1),
                       mosfet("xm1n", "nfet_01v8", w1, 0.15, stage1)]
    out["notes"].append(f"replica density {REPLICA_DENSITY:g} uA/um at VGS "
                        f"{vgs_rep:.4f} V, VREG {vreg:.4f} V, Rrs {rrs:.1f} ohm "
                        f"(twelve plates of {poly(5.73, 1.14):.1f} ohm give "
                        f"{poly(5.73, 1.14) / 12:.1f})")

    # Stage 2 at the gate bias left after Ld1 and its own tail drop
    w2, vgs2, stage2 = sized_width(
        diode, STAGE2_TARGET, 4.0,
        lambda i2: vreg - i1 * series_r(INDUCTORS["ld1"])
        - 2 * i2 * series_r(INDUCTORS["lt2"]))
    out["devices"] += [mosfet(f"xm2{side}", "nfet_01v8", w2, 0.15, stage2)
                       for side in "pn"]
    out["notes"].append(f"stage 2 VGS {vgs2:.4f} V, {1e3 * stage2['id']:.3f} mA, "
                        f"{stage2['id'] / (w2 / w_unit * IREP0):.3f} of the "
                        f"replica-scaled current")

    # Stage 3 at VDS = VDD, with the shortest length that holds its current
    # within 5 % over the supply range at every corner, each at its own
    # replica VGS with the reference current's temperature coefficient
    length3 = None
    for length in (0.15, 0.18, 0.25, 0.3, 0.35, 0.4, 0.5):
        changes = []
        for corner in CORNERS:
            kelvin = 273.15 + float(corner.split("_")[1].rstrip("C").replace("n", "-"))
            density = REPLICA_DENSITY * 1e-6 * trim_dac.reference_scale(kelvin - 273.15)
            vgs = Table(root, corner, "nfet_01v8", "diode", 0.15).vgs_at_density(density)
            point = Table(root, corner, "nfet_01v8", "sat", length).at_vgs(
                vgs - (vgs_rep - vgs2), 10)
            changes.append(SUPPLY_SPAN * point["gds"] / point["id"])
        out["notes"].append(f"stage 3 at L = {length:g} um: current change up to "
                            f"{100 * max(changes):.1f} % over the supply range")
        if max(changes) <= SUPPLY_SENSITIVITY:
            length3 = length
            break
    sat3 = Table(root, TYPICAL, "nfet_01v8", "sat", length3)
    w3, vgs3, stage3 = sized_width(
        sat3, STAGE3_TARGET, STAGE3_STEP,
        lambda i3: vreg - stage2["id"] * series_r(INDUCTORS["ld2"])
        - 2 * i3 * series_r(INDUCTORS["lt3"]))
    out["devices"] += [mosfet(f"xm3{side}", "nfet_01v8", w3, length3, stage3)
                       for side in "pn"]

    # Inductors
    currents = {"lg": 0.0, "ls": i1, "lt1": 2 * i1, "ld1": i1,
                "lt2": 2 * stage2["id"], "ld2": stage2["id"],
                "lt3": 2 * stage3["id"], "ld3": stage3["id"]}
    for name, l in INDUCTORS.items():
        i = currents[name]
        limit = DROP_MAX * Q / (OMEGA * i) if i else math.inf
        out["inductors"].append(dict(name=name, l=l, r=series_r(l), i=i,
                                     drop=i * series_r(l), limit=limit))

    # First estimates
    # A gate sees Cgd (1 + A) from its own drain and Cn (1 - A) from the
    # other, with A = gm1 Rd1 from gate to drain.
    cn = mim(plate_size("xcnp"))
    rd1 = parallel(poly(2.85, 1.12), Q * OMEGA * INDUCTORS["ld1"])
    gain1 = stage1["gm"] * rd1
    cgate = (stage1["cgg"] - stage1["cgd"]) + stage1["cgd"] * (1 + gain1) \
        + cn * (1 - gain1)
    cin = 4 * mim(20)
    lg_estimate = 1 / (OMEGA ** 2 * cgate * cin / (cgate + cin))
    out["notes"].append(f"stage-1 gate to drain gain {gain1:.2f} into "
                        f"{rd1:.0f} ohm, gate capacitance {1e15 * cgate:.0f} fF")
    out["notes"].append(f"Lg estimate 1 / (w^2 Cgate Cin / (Cgate + Cin)) = "
                        f"{1e9 * lg_estimate:.1f} nH; {1e9 * INDUCTORS['lg']:.1f} nH "
                        f"once tuned against the extracted core's gate wiring")
    out["notes"].append(f"neutralization {1e15 * cn:.1f} fF against "
                        f"Cgd {1e15 * stage1['cgd']:.1f} fF")
    for name, l, plates in (("lt2", "ct2", 2 * mim(plate_size("xct21"))),
                            ("lt3", "ct3", 2 * mim(plate_size("xct31")))):
        need = 1 / (OMEGA ** 2 * INDUCTORS[name])
        out["notes"].append(f"{l}: {1e12 * plates:.2f} pF of MIM, {1e12 * need:.2f} "
                            f"pF resonates {name} alone")
    return out


def plate_size(name):
    """The MIM plate size that MIMS gives an instance."""
    return next(w for pattern, w, _, _ in MIMS if re.fullmatch(pattern, name))


def sized_width(table, target, step, vgs_of):
    """The width, on a grid of step, that draws target at the VGS that the
    current itself leaves; and that VGS and operating point."""
    current = target
    for _ in range(20):
        vgs = vgs_of(current)
        density = table.at_vgs(vgs, 1.0)["id"]
        width = step * round(target / density / step)
        current = table.at_vgs(vgs, width)["id"]
    return width, vgs, table.at_vgs(vgs, width)


def parallel(a, b):
    return a * b / (a + b)


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

# Instance names match the pattern; the plate count is per side or per node
MIMS = [(r"xcin[pn][1-4]", 20, 4, "input coupling, per side"),
        (r"xcn[pn]", 4.2, 1, "neutralization, per side"),
        (r"xc1[ab]", 14.6, 2, "stage-1 tank, across d1"),
        (r"xc2[ab]", 14.7, 2, "stage-2 tank, across d2"),
        (r"xc3[ab]", 14.9, 2, "output tank, across the outputs"),
        (r"xct2[12]", 23.2, 2, "stage-2 tail tank"),
        (r"xct3[12]", 30.7, 2, "stage-3 tail tank"),
        (r"xcbr\d+", 25, 18, "rail bypass"),
        (r"xcbd([1-9]|1[0-2])", 25, 12, "supply bypass"),
        (r"xcbd1[3-8]", 25, 6, "stage-3 supply bypass")]
RESISTORS = [(r"xrb[pn]", 0.35, 19.1, 1, "stage-1 gate bias"),
             (r"xr1[pn]", 2.85, 1.12, 1, "stage-1 load, per side"),
             (r"xr2[pn]", 5.73, 1.0, 1, "stage-2 load, per side"),
             (r"xr3[pn]", 2.85, 1.38, 1, "output damping, per side"),
             (r"xrt1[a-d]", 5.73, 0.51, 4, "stage-1 tail damping"),
             (r"xrt3[a-d]", 5.73, 0.51, 4, "stage-3 tail damping"),
             (r"xrd3[a-d]", 5.73, 4.4, 4, "stage-3 supply drop"),
             (r"xrbd\d+", 5.73, 0.51, 28, "supply bypass damping"),
             (r"xrrs([1-9]|1[0-2])", 5.73, 1.14, 12, "replica source resistor")]


# ----------------------------------------------------------------------------
# Circuit files
# ----------------------------------------------------------------------------

def circuit_instances():
    """Every instance line of circuit/ as {name: {param: value}}."""
    found = {}
    for path in sorted((ROOT / "circuit").glob("*.sp")):
        for line in path.read_text().splitlines():
            line = line.split("$")[0]
            if not re.match(r"^x\w+\s", line):
                continue
            name = line.split()[0]
            found[name] = {k: float(v) for k, v in
                           re.findall(r"\b(w|l|nf|ad|as|pd|ps)=([-0-9.eE]+)", line)}
    return found


def compare(devices, mims, resistors):
    inst = circuit_instances()
    problems = []

    def check(name, param, want, tol=1e-6):
        got = inst.get(name, {}).get(param)
        if got is None or abs(got - want) > tol * max(1.0, abs(want)):
            problems.append(f"{name} {param}: circuit {got}, sizing {want:g}")

    for d in devices:
        for key in ("w", "l", "nf"):
            check(d["name"], key, d[key])
        j = junctions(d["w"], d["nf"])
        for key, want in (("ad", j["ad"]), ("as", j["as_"]), ("pd", j["pd"]),
                          ("ps", j["ps"])):
            check(d["name"], key, want, 2e-3)
    groups = [(pattern, w, w, plates) for pattern, w, plates, _ in mims] + \
        [(pattern, w, l, count) for pattern, w, l, count, _ in resistors]
    for pattern, w, l, count in groups:
        names = [n for n in inst if re.fullmatch(pattern, n)]
        if len(names) not in (count, 2 * count):
            problems.append(f"{pattern}: {len(names)} instances in circuit/")
        for name in names:
            check(name, "w", w)
            check(name, "l", l)
    return problems


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------

def print_devices(title, devices):
    print(f"\n{title}")
    print(f"  {'device':12s} {'model':16s} {'w um':>7s} {'l um':>5s} {'nf':>4s} "
          f"{'id uA':>9s} {'gm mS':>8s} {'gds uS':>8s} {'cgg fF':>8s}")
    for d in devices:
        print(f"  {d['name']:12s} {d['model'].replace('sky130_fd_pr__', ''):16s} "
              f"{d['w']:7.2f} {d['l']:5.2f} {d['nf']:4d} {1e6 * d['id']:9.2f} "
              f"{1e3 * d['gm']:8.3f} {1e6 * d['gds']:8.2f} {1e15 * d['cgg']:8.1f}")


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else ROOT / "build" / "tables")
    chain = size_chain(root)
    print_devices("Signal chain and replica, tt 27 C", chain["devices"])
    for note in chain["notes"]:
        print(f"  {note}")

    print("\nInductors, Q = 10 at 2.44 GHz")
    print(f"  {'name':5s} {'L nH':>6s} {'R ohm':>6s} {'I mA':>6s} {'drop mV':>8s} "
          f"{'L for 5 mV':>10s}")
    for ind in chain["inductors"]:
        print(f"  {ind['name']:5s} {1e9 * ind['l']:6.2f} {ind['r']:6.2f} "
              f"{1e3 * ind['i']:6.3f} {1e3 * ind['drop']:8.2f} "
              f"{1e9 * ind['limit']:9.2f}n")

    print("\nMIM capacitors, cap_mim_m3_1 at 2 fF/um2")
    for pattern, w, plates, what in MIMS:
        name = pattern.split("[")[0].split("\\")[0].split("(")[0]
        print(f"  {name:8s} {plates:2d} x {w:5.1f} um  {1e12 * plates * mim(w):6.3f} pF"
              f"  {what}")
    print("\nPoly resistors, res_high_po")
    for pattern, w, l, count, what in RESISTORS:
        name = pattern.split("[")[0]
        print(f"  {name:8s} {count} x w {w:4.2f} l {l:5.2f}  "
              f"{poly(w, l) / count:8.1f} ohm  {what}")

    reg = regulator.size_regulator(str(root))
    print_devices("Rail regulator, tt 27 C", reg["devices"])
    for key, value in reg["compensation"].items():
        print(f"  {key:18s} {value:.4g}")
    dac = trim_dac.size_trim_dac(root)
    print_devices("Trim DAC, tt 27 C", dac)

    devices = chain["devices"] + reg["devices"] + [
        dict(d, model=d["model"]) for d in dac if "fet" in d["model"]]
    problems = compare(devices, MIMS, RESISTORS)
    if any(ind["drop"] > DROP_MAX for ind in chain["inductors"]):
        problems.append("an inductor drops more than 5 mV")
    print()
    if problems:
        for p in problems:
            print(f"size.py: {p}", file=sys.stderr)
        return 1
    print("The circuit files agree with these sizes.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
