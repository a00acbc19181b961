# ----------------------------------------------------------------------------
# p1db.py   whole-circuit input compression point at three corners
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.p1db [CORNER ...]` from the project root (make
p1db). Writes build/p1db/CORNER.txt for each corner and build/p1db/summary.txt.
The corners are typical, the corner with the lowest point from the model
(ff_n40C_1v98) and the one with the lowest point from the first model
(ss_85C_1v62)."""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .touchstone import cell_sources
from .worst import worst

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "p1db/orcette_p1db.toml"
CORNERS = ("tt_27C_1v80", "ff_n40C_1v98", "ss_85C_1v62")
OUT = ROOT / "build" / "p1db"
FIGURES = ("code", "small_signal_gain_db", "ip1db_dbm", "op1db_dbm", "drift_db")
# Two ngspice runs at once at most
JOBS = 2


def figures_of(line):
    """The `name=value` pairs of a signoff sim result line."""
    return {name: float(value) for name, value in
            re.findall(r"([a-z][a-z0-9_]*)=([-+0-9.e]+)", line)}


def run_corner(corner):
    """Runs the p1db bench at one corner, with the extracted core, and
    returns its figures, its comment lines and its run time."""
    out = OUT / corner / "signoff"
    begun = time.monotonic()
    run = subprocess.run(["signoff", "sim", CONFIG, "p1db", "--corner", corner,
                          "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - begun
    (OUT / corner).mkdir(parents=True, exist_ok=True)
    (OUT / corner / "signoff.log").write_text(run.stdout + run.stderr)

    result = re.findall(rf"^p1db {corner}: (.*)$", run.stdout, re.M)
    if len(result) != 1:
        raise RuntimeError(f"p1db at {corner}: no result line, see "
                           f"{OUT / corner / 'signoff.log'}")
    found = figures_of(result[0])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"p1db at {corner}: {', '.join(missing)} not measured, "
                           f"see {OUT / corner / 'signoff.log'}")

    folders = list((out / "spec" / "p1db").glob(f"{corner}*"))
    if len(folders) != 1:
        raise RuntimeError(f"p1db at {corner}: {len(folders)} run folders under {out}")
    folder = folders[0]
    if not (folder / "p1db.raw").is_file():
        raise RuntimeError(f"p1db at {corner}: no p1db.raw in {folder}")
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
            f"# p1db at {corner}, commit {commit}, extracted core, "
            f"{seconds / 60:.1f} min\n" + "\n".join(comments) + "\n")

    header = ["Corner", "Code", "Gain (dB)", "IP1dB (dBm)", "OP1dB (dBm)",
              "Drift (dB)", "Core", "Run (min)"]
    rows = [[corner, f"{int(found['code']):05b}b", f"{found['small_signal_gain_db']:.2f}",
             f"{found['ip1db_dbm']:.2f}", f"{found['op1db_dbm']:.2f}",
             f"{found['drift_db']:.3f}", "extracted", f"{seconds / 60:.1f}"]
            for corner, (found, _, seconds) in results.items()]
    widths = [max(len(r[i]) for r in rows + [header]) for i in range(len(header))]
    table = ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip()
             for r in [header] + rows]
    lowest, at = worst({c: r[0]["ip1db_dbm"] for c, r in results.items()}, "smallest")
    text = [f"Whole-circuit power sweep of bench/p1db.sp, commit {commit}.", "",
            *table, "", f"Lowest input 1 dB compression point: {lowest:.2f} dBm at {at}."]
    (OUT / "summary.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RuntimeError, ValueError, OSError) as e:
        print(f"orcette.p1db: {e}", file=sys.stderr)
        sys.exit(1)
