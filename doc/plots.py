# ----------------------------------------------------------------------------
# plots.py   datasheet plots from a signoff run's raw files
# ----------------------------------------------------------------------------
"""Run as `python3 doc/plots.py` after `signoff run signoff/orcette.toml`.
Writes doc/sparameters.png, doc/loop.png and doc/startup.png from the
schematic runs of build/signoff/orcette at tt_27C_1v80."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from orcette import mixedmode  # noqa: E402
from orcette.post import CODES, PORTS  # noqa: E402
from orcette.rawfile import find_vector, read_raw  # noqa: E402

RUN = ROOT / "build" / "signoff" / "orcette" / "spec"
CORNER = "tt_27C_1v80"
NOTE = "signoff run, tt_27C_1v80, schematic; drawn by doc/plots.py"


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


if __name__ == "__main__":
    sparameters()
    loop()
    startup()
