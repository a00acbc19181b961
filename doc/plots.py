# ----------------------------------------------------------------------------
# plots.py   datasheet plots from a signoff run's raw files
# ----------------------------------------------------------------------------
"""Run as `python3 doc/plots.py` after `signoff run signoff/orcette.toml`.
Writes doc/sparameters.png, doc/loop.png and doc/startup.png from the
runs of build/signoff/orcette at tt_27C_1v80, and doc/layout.png from
build/layout/orcette_core.gds."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import gdstk  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from orcette import mixedmode  # noqa: E402
from orcette.post import CODES, PORTS  # noqa: E402
from orcette.rawfile import find_vector, read_raw  # noqa: E402

RUN = ROOT / "build" / "signoff" / "orcette" / "spec"
CORNER = "tt_27C_1v80"
NOTE = "signoff run, tt_27C_1v80, extracted core; drawn by doc/plots.py"


def db(x):
    return 20 * np.log10(abs(x))


def sparameters():
    plot = read_raw(RUN / "sp" / CORNER / "sp_wide.raw")[0]
    mm = mixedmode.mixed_mode(mixedmode.network_from_plot(plot), **PORTS)
    keep = (mm.f >= 0.5e9) & (mm.f <= 6e9)
    f = mm.f[keep] / 1e9
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(f, db(mm.dd[keep, 1, 0]), label="Sdd21")
    ax.plot(f, db(mm.dd[keep, 0, 0]), label="Sdd11")
    ax.plot(f, db(mm.cc[keep, 1, 0]), label="Scc21")
    ax.axvspan(2.40, 2.48, color="0.9")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_ylim(-40, 25)
    ax.grid(True, color="0.85")
    ax.legend(loc="lower right")
    ax.set_title(f"Mixed-mode S-parameters\n{NOTE}", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "sparameters.png")


def loop():
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for code in CODES:
        plot = read_raw(RUN / "loop" / CORNER / f"loop_{code}.raw")[0]
        f = np.real(find_vector(plot, "frequency"))
        t = find_vector(plot, "tloop")
        angle = np.unwrap(np.angle(t)) * 180 / np.pi
        mag.semilogx(f, db(t), label=f"{code}b")
        phase.semilogx(f, angle - 360 * np.round(angle[0] / 360))
    mag.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for ax in (mag, phase):
        ax.grid(True, color="0.85")
    mag.legend(loc="upper right")
    mag.set_title(f"Rail regulator loop gain\n{NOTE}", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "loop.png")


def startup():
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for code in CODES:
        plot = read_raw(RUN / "startup" / CORNER / f"startup_{code}.raw")[0]
        t = np.real(find_vector(plot, "time")) * 1e6
        keep = t <= 3
        ax.plot(t[keep], np.real(find_vector(plot, "rail"))[keep], label=f"VREG, {code}b")
    ax.plot(t[keep], np.real(find_vector(plot, "supply"))[keep], "k--", label="VDD")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.grid(True, color="0.85")
    ax.legend(loc="center right")
    ax.set_title(f"Start-up after a 1 us supply ramp\n{NOTE}", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "startup.png")


# Drawn layers, bottom to top, with their colours
LAYERS = [((65, 20), "diff", "#2e8b57"), ((66, 20), "poly", "#d62728"),
          ((68, 20), "met1", "#1f77b4"), ((69, 20), "met2", "#9467bd"),
          ((70, 20), "met3", "#17becf"), ((89, 44), "capm", "#8c564b"),
          ((71, 20), "met4", "#bcbd22"), ((72, 20), "met5", "#7f7f7f")]


def layout():
    cell = gdstk.read_gds(ROOT / "build" / "layout" / "orcette_core.gds").top_level()[0]
    fig, ax = plt.subplots(figsize=(6, 6), dpi=100)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                         alpha=0.45, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    ax.set_title(f"orcette_core, {x1 - x0:.0f} x {y1 - y0:.0f} um\n"
                 "build/layout/orcette_core.gds, drawn by doc/plots.py", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "layout.png")


if __name__ == "__main__":
    sparameters()
    loop()
    startup()
    layout()
