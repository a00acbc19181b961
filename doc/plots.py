# ----------------------------------------------------------------------------
# plots.py   datasheet plots from a signoff run's raw files
# ----------------------------------------------------------------------------
"""Run as `python3 doc/plots.py` after `signoff run signoff/orcette.toml`.
Writes doc/sparameters.png, doc/noise.png, doc/loop.png and doc/startup.png
from the runs of build/signoff/orcette at tt_27C_1v80, doc/trim.png from
its trim runs at every corner, and doc/layout.png from
build/layout/orcette_core.gds. `--run` and `--out` point at other run and
output folders, and plot names pick some of the plots."""

import argparse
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
from orcette import mixedmode, post, trim  # noqa: E402
from orcette.post import BAND, CODES, F0, PORTS  # noqa: E402
from orcette.rawfile import RawFileError, find_vector, read_raw  # noqa: E402

RUN = ROOT / "build" / "signoff" / "orcette" / "spec"
OUT = ROOT / "doc"
CORNER = "tt_27C_1v80"
CORNERS = ("tt_27C_1v80", "ss_n40C_1v62", "ss_85C_1v62", "ff_n40C_1v98")


def db(x):
    return 20 * np.log10(abs(x))


def run_note(run, corners):
    """The title line that names the run and the simulated core."""
    source = "signoff run" if run == RUN else f"runs in {run}"
    return f"{source}, {corners}, extracted core; drawn by doc/plots.py"


def extracted(folder):
    """Fails unless the run in folder simulated the extracted core."""
    cells = (folder / "cells.spice").read_text()
    if "* orcette_core, extracted by Magic" not in cells:
        raise RawFileError(f"{folder}: the run did not simulate the extracted core")


def sparameters(run=RUN, out=OUT):
    extracted(run / "sp" / CORNER)
    plot = read_raw(run / "sp" / CORNER / "sp_wide.raw")[0]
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
    ax.set_title(f"Mixed-mode S-parameters\n{run_note(run, CORNER)}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "sparameters.png")


def noise(run=RUN, out=OUT):
    folder = run / "noise" / CORNER
    extracted(folder)
    f, nf = post.noise_figure_sweep(folder)
    k = mixedmode.frequency_index(f, F0)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    ax.plot(f / 1e9, nf, label="NF, ports at 290 K")
    ax.plot(f[k] / 1e9, nf[k], "o", color="C0")
    ax.annotate(f"{nf[k]:.2f} dB at {F0 / 1e9:.2f} GHz", (f[k] / 1e9, nf[k]),
                xytext=(0, 12), textcoords="offset points", ha="center", fontsize=8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("noise figure (dB)")
    ax.grid(True, color="0.85")
    ax.legend(loc="upper right")
    ax.set_title(f"Noise figure\n{run_note(run, CORNER)}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "noise.png")


def trim_codes(run=RUN, out=OUT, corners=CORNERS):
    stem = trim.run_stem(*trim.TRIM_POINT)
    curves = []
    for corner in corners:
        folder = run / "trim" / corner
        extracted(folder)
        # The search need not run every code, so the codes are read from the raw files
        codes = np.array(sorted(int(path.stem.rsplit("_", 1)[1])
                                for path in folder.glob(f"{stem}_*.raw")))
        gains = np.array([trim.sdd21_db(folder / f"{stem}_{code}.raw") for code in codes])
        # Corners of one process search alike, so equal curves share a line
        same = [c for c in curves if np.array_equal(c[1], gains) and np.array_equal(c[2], codes)]
        if same:
            same[0][0].append(corner)
        else:
            curves.append(([corner], gains, codes))

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    shown = set()
    for k, (names, gains, codes) in enumerate(curves):
        chosen = trim.nearest_code(dict(zip(codes, gains)), trim.TARGET_DB)
        ax.plot(codes, gains, ".-", color=f"C{k}",
                label=f"{', '.join(names)}: {trim.binary(chosen)}")
        ax.plot(chosen, gains[list(codes).index(chosen)], "o", color=f"C{k}", markersize=9,
                markerfacecolor="none")
        shown.update(int(code) for code in codes)
    ax.axhline(trim.TARGET_DB, color="k", linestyle="--", linewidth=1,
               label=f"target {trim.TARGET_DB} dB")
    ax.set_xticks(sorted(shown))
    ax.set_xlabel("trim code")
    ax.set_ylabel("Sdd21 at 2.44 GHz (dB)")
    ax.grid(True, color="0.85")
    ax.legend(loc="lower right", fontsize=8)
    temp, vdd = trim.TRIM_POINT
    ax.set_title(f"Gain against trim code at {temp} C and {vdd:.2f} V, chosen codes ringed\n"
                 f"{run_note(run, 'trim bench')}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "trim.png")


def loop(run=RUN, out=OUT):
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for code in CODES:
        plot = read_raw(run / "loop" / CORNER / f"loop_{code}.raw")[0]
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
    mag.set_title(f"Rail regulator loop gain\n{run_note(run, CORNER)}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "loop.png")


def startup(run=RUN, out=OUT):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for code in CODES:
        plot = read_raw(run / "startup" / CORNER / f"startup_{code}.raw")[0]
        t = np.real(find_vector(plot, "time")) * 1e6
        keep = t <= 3
        ax.plot(t[keep], np.real(find_vector(plot, "rail"))[keep], label=f"VREG, {code}b")
    ax.plot(t[keep], np.real(find_vector(plot, "supply"))[keep], "k--", label="VDD")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.grid(True, color="0.85")
    ax.legend(loc="center right")
    ax.set_title(f"Start-up after a 1 us supply ramp\n{run_note(run, CORNER)}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "startup.png")


# Drawn layers, bottom to top, with their colours
LAYERS = [((65, 20), "diff", "#2e8b57"), ((66, 20), "poly", "#d62728"),
          ((68, 20), "met1", "#1f77b4"), ((69, 20), "met2", "#9467bd"),
          ((70, 20), "met3", "#17becf"), ((89, 44), "capm", "#8c564b"),
          ((71, 20), "met4", "#bcbd22"), ((72, 20), "met5", "#7f7f7f")]


def layout(run=RUN, out=OUT):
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
    fig.savefig(out / "layout.png")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = dict(sparameters=sparameters, noise=noise, trim=trim_codes, loop=loop,
             startup=startup, layout=layout)


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--run", type=Path, default=RUN,
                        help="the spec folder of a signoff run (default %(default)s)")
    parser.add_argument("--out", type=Path, default=OUT,
                        help="where the plots go (default %(default)s)")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the trim plot (default %(default)s)")
    args = parser.parse_args(argv[1:])
    unknown = sorted(set(args.plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")

    run, out = args.run.resolve(), args.out.resolve()
    for name in args.plots or PLOTS:
        if name == "trim":
            trim_codes(run, out, args.corners.split(","))
        else:
            PLOTS[name](run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
