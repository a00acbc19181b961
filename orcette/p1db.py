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
from .trim import binary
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


def bench_at_corner(config, bench, corner, out, figures, options=()):
    """Runs one bench of config at one corner with signoff sim, with the
    extracted core, into out/CORNER, and returns its figures (every name
    of figures must be there), its comment and figure lines and its run
    time in seconds."""
    folder_out = out / corner / "signoff"
    begun = time.monotonic()
    run = subprocess.run(["signoff", "sim", config, bench, "--corner", corner,
                          "--out", str(folder_out), *options],
                         cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - begun
    (out / corner).mkdir(parents=True, exist_ok=True)
    log = out / corner / "signoff.log"
    log.write_text(run.stdout + run.stderr)

    result = re.findall(rf"^{bench} {corner}: (.*)$", run.stdout, re.M)
    if len(result) != 1:
        raise RuntimeError(f"{bench} at {corner}: no result line, see {log}")
    found = figures_of(result[0])
    missing = [name for name in figures if name not in found]
    if missing:
        raise RuntimeError(f"{bench} at {corner}: {', '.join(missing)} not "
                           f"measured, see {log}")

    folders = list((folder_out / "spec" / bench).glob(f"{corner}*"))
    if len(folders) != 1:
        raise RuntimeError(f"{bench} at {corner}: {len(folders)} run folders under {folder_out}")
    folder = folders[0]
    if not (folder / f"{bench}.raw").is_file():
        raise RuntimeError(f"{bench} at {corner}: no {bench}.raw in {folder}")
    cell_sources(folder)   # fails unless the core is the extracted netlist
    comments = [line for line in (folder / "command.log").read_text().splitlines()
                if line.startswith("#") or re.match(r"^[a-z][a-z0-9_]* = ", line)]
    return found, comments, seconds


def run_corner(corner):
    return bench_at_corner(CONFIG, "p1db", corner, OUT, FIGURES)


def corners_run(bench, corners, run, out):
    """Runs run(corner) for each corner, JOBS at once, and writes each
    corner's comment and figure lines to out/CORNER.txt. Returns the
    results by corner and the commit."""
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(corners, pool.map(run, corners)))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    for corner, (_, comments, seconds) in results.items():
        (out / f"{corner}.txt").write_text(
            f"# {bench} at {corner}, commit {commit}, extracted core, "
            f"{seconds / 60:.1f} min\n" + "\n".join(comments) + "\n")
    return results, commit


def aligned(header, rows):
    """The header and rows as lines of left-aligned columns."""
    widths = [max(len(r[i]) for r in rows + [header]) for i in range(len(header))]
    return ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip()
            for r in [header] + rows]


def main(argv):
    results, commit = corners_run("p1db", argv[1:] or list(CORNERS), run_corner, OUT)

    header = ["Corner", "Code", "Gain (dB)", "IP1dB (dBm)", "OP1dB (dBm)",
              "Drift (dB)", "Core", "Run (min)"]
    rows = [[corner, binary(int(found['code'])), f"{found['small_signal_gain_db']:.2f}",
             f"{found['ip1db_dbm']:.2f}", f"{found['op1db_dbm']:.2f}",
             f"{found['drift_db']:.3f}", "extracted", f"{seconds / 60:.1f}"]
            for corner, (found, _, seconds) in results.items()]
    table = aligned(header, rows)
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
