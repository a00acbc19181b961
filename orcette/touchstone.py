# ----------------------------------------------------------------------------
# touchstone.py   Touchstone four-ports of the sp bench at each corner
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.touchstone` from the project root (make
touchstone). Writes build/touchstone/orcette_CORNER.s4p from the sp bench's
wide and in-band sweeps at each corner of signoff/orcette.toml."""

import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np
import skrf

from . import mixedmode, trimmed
from .post import PORTS, only_plot
from .rawfile import RawFileError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/orcette.toml"
OUT = ROOT / "build" / "touchstone"
RUNS = OUT / "runs"
ORDER = ("inp", "inn", "outp", "outn")
CODE_LINE = re.compile(r"^code = (\d+)$", re.M)
CELL_LINE = re.compile(r"^\* (orcette_\w+)(, extracted by Magic)?$", re.M)
SWEEPS = ("sp_band.raw", "sp_wide.raw")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


def four_port(raw, ports=PORTS):
    """The four-port of an sp raw file, its ports in ORDER; ports gives the
    portnum of each name in the bench."""
    net = mixedmode.network_from_plot(only_plot(raw))
    index = [ports[name] - 1 for name in ORDER]
    if net.nports != 4 or sorted(index) != [0, 1, 2, 3]:
        raise RawFileError(f"{raw}: a {net.nports}-port, and ports "
                           f"{dict(zip(ORDER, index))} counted from 0; a "
                           f"four-port with each port named once is needed")
    return skrf.Network(frequency=net.frequency, s=net.s[:, index][:, :, index],
                        z0=net.z0[:, index])


def merged(nets):
    """One network of the points of all nets in rising frequency. A point
    that two nets share is kept once, and only if they agree on it."""
    f = np.concatenate([net.f for net in nets])
    s = np.concatenate([net.s for net in nets])
    z0 = np.concatenate([net.z0 for net in nets])
    order = np.argsort(f, kind="stable")
    keep = [order[0]]
    for k in order[1:]:
        last = keep[-1]
        if abs(f[k] - f[last]) > mixedmode.SAME_FREQUENCY * f[last]:
            keep.append(k)
        elif not (np.allclose(s[k], s[last], rtol=1e-6, atol=1e-9)
                  and np.allclose(z0[k], z0[last])):
            raise RawFileError(f"two sweeps differ at {f[k]:g} Hz")
    return skrf.Network(frequency=skrf.Frequency.from_f(f[keep], unit="Hz"),
                        s=s[keep], z0=z0[keep])


def write(raws, path, notes, ports=PORTS):
    """Writes the four-ports of the raw files, merged, to path as Touchstone
    1.0, in GHz and real and imaginary parts, with notes, each sweep and the
    port order as comments."""
    nets = [four_port(raw, ports) for raw in raws]
    sweeps = [f"{Path(raw).name}: {net.f[0] / 1e9:g} to {net.f[-1] / 1e9:.4g} GHz, "
              f"{len(net.f)} points" for raw, net in zip(raws, nets)]
    net = merged(nets)
    net.frequency.unit = "GHz"
    order = ", ".join(f"{k} {name}" for k, name in enumerate(ORDER, 1))
    lines = [*notes, f"ports, 50 ohm single-ended: {order}", *sweeps,
             f"merged: {len(net.f)} points in rising frequency"]
    net.comments = "\n".join(f" {line}" for line in lines)
    net.write_touchstone(Path(path), skrf_comment=True)


# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.lower())
    if not found:
        raise RawFileError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def netlist(text):
    """The top-level element lines of a deck and {name: (ports, lines)} of
    its subcircuits, each line split in words, comments dropped."""
    top, subckts, inside = [], {}, None
    for line in text.lower().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1]
            subckts[inside] = (words[2:], [])
        elif words[0] == ".ends":
            inside = None
        elif inside:
            subckts[inside][1].append(words)
        else:
            top.append(words)
    return top, subckts


def package_notes(deck):
    """Header lines that describe the package of the simulated deck: the
    bonds on each net, the input pads and their ESD diodes, and where the
    ports sit."""
    top, subckts = netlist(deck)
    for name in ("orcette_bond", "orcette_pad", "orcette_package"):
        if name not in subckts:
            raise RawFileError(f"the deck has no subcircuit {name}")

    # Bond wire
    lbond = [w for w in top if w[:2] == [".param", "lbond"]]
    if len(lbond) != 1 or len(lbond[0]) != 4 or lbond[0][2] != "=":
        raise RawFileError("the deck sets lbond on no single '.param lbond = X' line")
    bond = subckts["orcette_bond"][1]
    inductors = [w for w in bond if w[0].startswith("l")]
    resistors = [w for w in bond if w[0].startswith("r")]
    if len(bond) != 2 or len(inductors) != 1 or len(resistors) != 1 \
            or inductors[0][3] != "{lbond}":
        raise RawFileError("orcette_bond is not one inductor of lbond and one resistor")
    henry, ohm = spice_number(lbond[0][3]), spice_number(resistors[0][3])

    # Bonds on each net, named by their die side
    package_ports, package = subckts["orcette_package"]
    bonds = Counter(w[2] for w in package if w[-1] == "orcette_bond")
    nets = ", ".join(f"{n} on {pin.removeprefix('pin_')}" for pin, n in bonds.items())

    # Input pads
    pad = subckts["orcette_pad"][1]
    caps = [w for w in pad if w[0].startswith("c")]
    diodes = [w for w in pad if w[0].startswith("x") and "diode" in w[3]]
    if len(caps) != 1 or len(diodes) != 2 or len(pad) != 3:
        raise RawFileError("orcette_pad is not one capacitor and two diodes")
    sizes = {w[3]: dict(x.split("=") for x in w[4:]) for w in diodes}
    esd = ", ".join(f"{model.removeprefix('sky130_fd_pr__')} (area {size['area']} um2, "
                    f"perimeter {size['perim']} um)" for model, size in sizes.items())
    pads = sum(1 for w in package if w[-1] == "orcette_pad")

    # Ports: the inputs at the board ends of the bonds to the pads, the
    # outputs at nodes that no package net touches
    instance = [w for w in top if w[-1] == "orcette_package"]
    if len(instance) != 1 or len(instance[0]) != len(package_ports) + 2:
        raise RawFileError("the deck holds no single orcette_package instance")
    actual = dict(zip(package_ports, instance[0][1:-1]))
    padded = {w[1] for w in package if w[-1] == "orcette_pad"}
    board = {actual[w[1]] for w in package if w[-1] == "orcette_bond" and w[2] in padded}
    port = {int(w[w.index("portnum") + 1]): w[1] for w in top
            if w[0].startswith("v") and "portnum" in w}
    if sorted(port) != [1, 2, 3, 4] or {port[1], port[2]} != board:
        raise RawFileError("ports 1 and 2 are not at the board ends of the input bonds")
    for k in (3, 4):
        reached = {n for w in top if port[k] in w[1:3] for n in w[1:3]}
        if reached & set(actual.values()) - {"0"}:
            raise RawFileError(f"port {k} touches a net of the package")

    return [f"package: bonds of {henry * 1e9:g} nH and {ohm:g} ohm each, {nets}",
            f"{pads} input pads of {spice_number(caps[0][3]) * 1e15:g} fF, each with "
            f"ESD diodes {esd}",
            "ports 1 and 2 on the board side of the input bonds, ports 3 and 4 on the die"]


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corners():
    """The corners of CONFIG and of the files it includes."""
    found, pending = [], [CONFIG]
    while pending:
        config = tomllib.loads((ROOT / pending.pop(0)).read_text())
        found += config.get("corner", [])
        include = config.get("include", [])
        pending += [include] if isinstance(include, str) else include
    if not found:
        raise RuntimeError(f"{CONFIG} names no corner")
    return found


def command(corner):
    """signoff sim of the sp bench at the corner's own supply and temperature
    alone, which leaves out the rows that sweep the ends."""
    return ["signoff", "sim", CONFIG, "sp", "--corner", corner["name"], "-j", "2",
            "--out", str((RUNS / corner["name"]).relative_to(ROOT)),
            "--at", f"temp={corner['temp']:g}", "--at", f"vdd={corner['vdd']:.2f}",
            "--at", f"lbond={trimmed.nominal('lbond')}"]


def simulate(corner):
    """Runs the sp bench at corner, echoes its output and returns the run's
    folder."""
    run = subprocess.run(command(corner), cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, end="", flush=True)
    if run.returncode != 0 or "not measured" in run.stdout or "exited with" in run.stdout:
        raise RuntimeError(f"signoff sim sp at {corner['name']} failed (exit "
                           f"{run.returncode}):\n{run.stderr}")
    folders = sorted((RUNS / corner["name"] / "spec" / "sp").iterdir())
    if len(folders) != 1:
        raise RuntimeError(f"{len(folders)} sp runs at {corner['name']}, one expected")
    return folders[0]


def trim_code(folder):
    found = CODE_LINE.findall((folder / "command.log").read_text())
    if len(found) != 1:
        raise RuntimeError(f"{folder}/command.log: {len(found)} 'code = N' lines, one expected")
    return int(found[0])


def cell_sources(folder):
    """Each cell of the run and whether it was extracted or schematic."""
    cells = {name: ("netlist extracted by Magic" if extracted else "schematic")
             for name, extracted in CELL_LINE.findall((folder / "cells.spice").read_text())}
    if cells.get("orcette_core") != "netlist extracted by Magic":
        raise RuntimeError(f"{folder}/cells.spice: the core is not the extracted netlist")
    return cells


def export(corner, commit):
    folder = simulate(corner)
    code = trim_code(folder)
    notes = [f"Orcette LNA, corner {corner['name']}, trim code {code} ({code:05b}b)",
             f"{' '.join(command(corner))}, commit {commit}",
             *(f"{name}: {source}" for name, source in cell_sources(folder).items()),
             *package_notes((folder / "sp.sp").read_text()),
             "ports 3 and 4 reach outp and outn through the bench's 1 uF DC blocks"]
    path = OUT / f"orcette_{corner['name']}.s4p"
    write([folder / name for name in SWEEPS], path, notes)
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def main():
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    OUT.mkdir(parents=True, exist_ok=True)
    for old in OUT.glob("*.s4p"):
        old.unlink()
    for corner in corners():
        export(corner, commit)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError,
            subprocess.CalledProcessError) as e:
        print(f"orcette.touchstone: {e}", file=sys.stderr)
        sys.exit(1)
