# ----------------------------------------------------------------------------
# touchstone.py   Touchstone four-ports of the sp bench at each corner
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.touchstone` from the project root (make
touchstone). Writes build/touchstone/orcette_CORNER.s4p from the sp bench's
wide sweep at each corner of signoff/orcette.toml."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import skrf

from . import mixedmode
from .post import PORTS, only_plot
from .rawfile import RawFileError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/orcette.toml"
RUNS = ROOT / "build" / "signoff" / "orcette.sim.sp" / "spec" / "sp"
OUT = ROOT / "build" / "touchstone"
ORDER = ("inp", "inn", "outp", "outn")
CODE_LINE = re.compile(r"^code = (\d+)$", re.M)
CELL_LINE = re.compile(r"^\* (orcette_\w+)(, extracted by Magic)?$", re.M)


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


def write(raw, path, notes, ports=PORTS):
    """Writes the four-port of raw to path as Touchstone 1.0, in GHz and
    real and imaginary parts, with notes and the port order as comments."""
    net = four_port(raw, ports)
    net.frequency.unit = "GHz"
    order = ", ".join(f"{k} {name}" for k, name in enumerate(ORDER, 1))
    sweep = f"{net.f[0] / 1e9:g} to {net.f[-1] / 1e9:.4g} GHz, {len(net.f)} points"
    lines = [*notes, f"ports, 50 ohm single-ended: {order}", sweep]
    net.comments = "\n".join(f" {line}" for line in lines)
    net.write_touchstone(Path(path), skrf_comment=True)


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def corners():
    """The corners of CONFIG and of the files it includes."""
    found, pending = [], [CONFIG]
    while pending:
        config = tomllib.loads((ROOT / pending.pop(0)).read_text())
        found += [corner["name"] for corner in config.get("corner", [])]
        include = config.get("include", [])
        pending += [include] if isinstance(include, str) else include
    if not found:
        raise RuntimeError(f"{CONFIG} names no corner")
    return found


def simulate(corner):
    """signoff sim of the sp bench at corner; its output is echoed."""
    run = subprocess.run(["signoff", "sim", CONFIG, "sp", "--corner", corner],
                         cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, end="", flush=True)
    if run.returncode != 0 or "not measured" in run.stdout or "exited with" in run.stdout:
        raise RuntimeError(f"signoff sim sp at {corner} failed (exit "
                           f"{run.returncode}):\n{run.stderr}")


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
    simulate(corner)
    folder = RUNS / corner
    code = trim_code(folder)
    notes = [f"Orcette LNA, corner {corner}, trim code {code} ({code:04b}b)",
             f"signoff sim {CONFIG} sp --corner {corner}, commit {commit}, sp_wide.raw",
             *(f"{name}: {source}" for name, source in cell_sources(folder).items()),
             "ports 3 and 4 reach outp and outn through the bench's 1 uF DC blocks"]
    path = OUT / f"orcette_{corner}.s4p"
    write(folder / "sp_wide.raw", path, notes)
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
