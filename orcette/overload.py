# ----------------------------------------------------------------------------
# overload.py   strong-tone survival runs at two corners
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.overload [CORNER ...]` from the project root
(make overload). Writes build/overload/CORNER.txt for each corner and
build/overload/summary.txt. The corners are the fast one at the highest
supply, where the devices see the largest swings, and the slow one at
85 C, where the bias settles slowest."""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .p1db import figures_of
from .post import RATING_V
from .touchstone import cell_sources
from .worst import worst

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "overload/orcette_overload.toml"
CORNERS = ("ff_n40C_1v98", "ss_85C_1v62")
OUT = ROOT / "build" / "overload"
FIGURES = ("code", "devices_1v8", "peak_1v8_v", "devices_over_rating",
           "esd_pw2nd_peak_ma", "esd_pd2nw_peak_ma", "input_below_vss_v",
           "gain_before_db", "gain_strong_db", "rail_overshoot_mv", "recovery_ns")
# Two ngspice runs at once at most
JOBS = 2


def run_corner(corner):
    """Runs the overload bench at one corner, with the extracted core, and
    returns its figures, its comment lines and its run time."""
    out = OUT / corner / "signoff"
    begun = time.monotonic()
    run = subprocess.run(["signoff", "sim", CONFIG, "overload", "--corner", corner,
                          "--out", str(out), "-j", "1"],
                         cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - begun
    (OUT / corner).mkdir(parents=True, exist_ok=True)
    (OUT / corner / "signoff.log").write_text(run.stdout + run.stderr)

    result = re.findall(rf"^overload {corner}: (.*)$", run.stdout, re.M)
    if len(result) != 1:
        raise RuntimeError(f"overload at {corner}: no result line, see "
                           f"{OUT / corner / 'signoff.log'}")
    found = figures_of(result[0])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"overload at {corner}: {', '.join(missing)} not "
                           f"measured, see {OUT / corner / 'signoff.log'}")

    folders = list((out / "spec" / "overload").glob(f"{corner}*"))
    if len(folders) != 1:
        raise RuntimeError(f"overload at {corner}: {len(folders)} run folders under {out}")
    folder = folders[0]
    if not (folder / "overload.raw").is_file():
        raise RuntimeError(f"overload at {corner}: no overload.raw in {folder}")
    cell_sources(folder)   # fails unless the core is the extracted netlist
    comments = [line for line in (folder / "command.log").read_text().splitlines()
                if line.startswith("#") or re.match(r"^[a-z][a-z0-9_]* = ", line)]
    return found, comments, seconds


def main(argv):
    corners = argv[1:] or list(CORNERS)
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(corners, pool.map(run_corner, corners)))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    for corner, (found, comments, seconds) in results.items():
        (OUT / f"{corner}.txt").write_text(
            f"# overload at {corner}, commit {commit}, extracted core, "
            f"{seconds / 60:.1f} min\n" + "\n".join(comments) + "\n")

    header = ["Corner", "Code", "Peak 1.8 V (V)", "Over rating", "pw2nd (mA)",
              "pd2nw (mA)", "Pin below vss (V)", "Gain before (dB)",
              "Gain at 0 dBm (dB)", "Rail overshoot (mV)", "Recovery (ns)", "Run (min)"]
    rows = [[corner, f"{int(found['code']):04b}b", f"{found['peak_1v8_v']:.3f}",
             f"{int(found['devices_over_rating'])} of {int(found['devices_1v8'])}",
             f"{found['esd_pw2nd_peak_ma']:.3g}", f"{found['esd_pd2nw_peak_ma']:.3g}",
             f"{found['input_below_vss_v']:.3f}", f"{found['gain_before_db']:.2f}",
             f"{found['gain_strong_db']:.2f}", f"{found['rail_overshoot_mv']:.0f}",
             f"{found['recovery_ns']:.1f}", f"{seconds / 60:.1f}"]
            for corner, (found, _, seconds) in results.items()]
    widths = [max(len(r[i]) for r in rows + [header]) for i in range(len(header))]
    table = ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip()
             for r in [header] + rows]
    highest, at = worst({c: r[0]["peak_1v8_v"] for c, r in results.items()}, "largest")
    slowest, late = worst({c: r[0]["recovery_ns"] for c, r in results.items()}, "largest")
    text = [f"Strong-tone runs of bench/overload.sp, commit {commit}, extracted core.",
            "", *table, "",
            f"Highest 1.8 V device peak: {highest:.3f} V at {at}, against {RATING_V} V.",
            f"Slowest recovery within 0.5 dB: {slowest:.1f} ns at {late}."]
    (OUT / "summary.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RuntimeError, ValueError, OSError) as e:
        print(f"orcette.overload: {e}", file=sys.stderr)
        sys.exit(1)
