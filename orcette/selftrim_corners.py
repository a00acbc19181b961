# ----------------------------------------------------------------------------
# selftrim_corners.py   whole self-trim loop at the corners and ends
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.selftrim_corners [--parallel N] [POINT ...]`
from the project root (make selftrim). Writes build/selftrim/POINT.txt for
each point and build/selftrim/summary.txt. The points are the three
corners other than typical and the four supply and temperature crossings
of the typical corner."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .p1db import aligned, figures_of
from .trim import CROSSINGS, TARGET_DB, binary
from .worst import worst

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/orcette.toml"
BENCH = "selftrim"
OUT = ROOT / "build" / "selftrim"
FIGURES = ("selftrim_code", "selftrim_s21_db", "selftrim_error_db", "selftrim_code_offset")
TYPICAL = "tt_27C_1v80"


def point_name(corner, temp=None, vdd=None):
    """tt_n40C_1v62 for the typical corner at -40 C and 1.62 V."""
    if temp is None:
        return corner
    return f"tt_{temp}C_{vdd:.2f}".replace("-", "n").replace(".", "v")


POINTS = {point_name(c): (c, ()) for c in ("ss_n40C_1v62", "ss_85C_1v62", "ff_n40C_1v98")}
POINTS.update({point_name(TYPICAL, t, v): (TYPICAL, ("--at", f"temp={t}", "--at", f"vdd={v}"))
               for t, v in CROSSINGS})


def result_line(stdout, corner):
    """The figures of signoff sim's single result line for the bench at
    corner, with or without values set by --at, or None."""
    found = re.findall(rf"^{BENCH} {corner}(?: [^:\n]*)?: (.*)$", stdout, re.M)
    return found[0] if len(found) == 1 else None


def run_point(name):
    """Runs the bench at one point with signoff sim into OUT/NAME and
    returns its figures, its comment and figure lines and its minutes."""
    corner, options = POINTS[name]
    folder_out = OUT / name / "signoff"
    begun = time.monotonic()
    run = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner,
                          "--out", str(folder_out), "-j", "1", *options],
                         cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - begun) / 60
    log = OUT / name / "signoff.log"
    log.write_text(run.stdout + run.stderr)

    result = result_line(run.stdout, corner)
    if result is None:
        raise RuntimeError(f"{name}: no result line, see {log}")
    found = figures_of(result)
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise RuntimeError(f"{name}: {', '.join(missing)} not measured, see {log}")
    folders = list((folder_out / "spec" / BENCH).glob(f"{corner}*"))
    if len(folders) != 1:
        raise RuntimeError(f"{name}: {len(folders)} run folders under {folder_out}")
    lines = [line for line in (folders[0] / "command.log").read_text().splitlines()
             if line.startswith("#") or re.match(r"^[a-z][a-z0-9_]* = ", line)]
    return found, lines, minutes


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m orcette.selftrim_corners")
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("points", nargs="*", metavar="POINT")
    args = parser.parse_args(argv[1:])
    names = args.points or list(POINTS)
    unknown = [n for n in names if n not in POINTS]
    if unknown:
        raise ValueError(f"no point {', '.join(unknown)}; the points are {', '.join(POINTS)}")

    for name in names:
        (OUT / name).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        results = dict(zip(names, pool.map(run_point, names)))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    for name, (_, lines, minutes) in results.items():
        (OUT / f"{name}.txt").write_text(
            f"# {BENCH} at {name}, commit {commit}, {minutes:.1f} min\n"
            + "\n".join(lines) + "\n")

    header = ["Point", "Code", "S21 (dB)", "Error (dB)", "Offset (codes)", "Run (min)"]
    rows = [[name, binary(int(found["selftrim_code"])), f"{found['selftrim_s21_db']:.2f}",
             f"{found['selftrim_error_db']:+.2f}", f"{int(found['selftrim_code_offset']):+d}",
             f"{minutes:.1f}"]
            for name, (found, _, minutes) in results.items()]
    furthest, at = worst({n: abs(r[0]["selftrim_error_db"]) for n, r in results.items()},
                         "largest")
    text = [f"Whole self-trim loop of bench/selftrim.sp, commit {commit}, extracted core.",
            "", *aligned(header, rows), "",
            f"Largest distance from the {TARGET_DB} dB target: {furthest:.2f} dB at {at}."]
    (OUT / "summary.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RuntimeError, ValueError, OSError) as e:
        print(f"orcette.selftrim_corners: {e}", file=sys.stderr)
        sys.exit(1)
