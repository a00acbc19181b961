# ----------------------------------------------------------------------------
# crossings.py   sp and noise benches at every supply and temperature end
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.crossings` from the project root (make
crossings). Writes doc/crossings.rst."""

import argparse
import csv
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import trimmed

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/orcette_crossings.toml"
DOC = "doc/crossings.rst"
RUNS = "build/crossings"
TEMPS = (-40, 85)
SUPPLIES = (1.62, 1.98)
ENDS = tuple((temp, vdd) for temp in TEMPS for vdd in SUPPLIES)
ROWS = ("s21", "s21_ends", "nf", "s11", "lna_stability")
TRIM_ROWS = ("trim_headroom", "gain_spread")
CODE_LINE = re.compile(r"^code = (\d+)$", re.M)


# ----------------------------------------------------------------------------
# Configuration and run folders
# ----------------------------------------------------------------------------

def read_config(path):
    """The corners of a configuration itself, and the rows of it and of the
    files it includes."""
    config = tomllib.loads((ROOT / path).read_text())
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows, pending = {}, [config]
    while pending:
        config = pending.pop(0)
        rows.update({row["name"]: row for row in config.get("spec", [])})
        include = config.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(tomllib.loads((ROOT / name).read_text()))
    if not corners:
        raise RuntimeError(f"{path} names no corner of its own")
    return corners, rows


def trim_code(log):
    found = CODE_LINE.findall(log)
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} 'code = N' lines, one expected")
    return int(found[0])


def core_of(cells):
    """Which core a run simulated, from the cells file that signoff gave it."""
    if re.search(r"^\* orcette_core, extracted by Magic$", cells, re.M):
        return "extracted"
    if re.search(r"^\* orcette_core$", cells, re.M):
        return "schematic"
    if re.search(r"^\.include\s+\"?\S*orcette_core\S*\"?$", cells, re.M):
        return "netlist"
    raise RuntimeError("no orcette_core in the cells file")


def read_values(path, corner, code, rows):
    """{(row, temp, vdd): value} from a values.csv of the ends of one corner
    at one code; every row must be there once at every end."""
    found = {}
    nominal = trimmed.nominal("lbond")
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            if line["row"] not in rows:
                continue
            where = dict(item.split("=", 1) for item in line["where"].split()[1:])
            bond = where.pop("lbond", nominal)
            if (line["where"].split()[0] != corner or set(where) != {"code", "temp", "vdd"}
                    or round(float(where["code"])) != code or bond != nominal):
                raise RuntimeError(f"{path}: a {line['row']} value at '{line['where']}', "
                                   f"not at {corner}, code {code}")
            key = (line["row"], round(float(where["temp"])), round(float(where["vdd"]), 2))
            if key in found:
                raise RuntimeError(f"{path}: {line['row']} twice at '{line['where']}'")
            found[key] = float(line["value"])
    missing = [f"{row} at {temp} C, {vdd:.2f} V" for row in rows for temp, vdd in ENDS
               if (row, temp, vdd) not in found]
    if missing:
        raise RuntimeError(f"{path}: no value for " + ", ".join(missing))
    return found


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def met(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def signoff_sim(config, out, benches, corner, *extra):
    """signoff sim also exits non-zero when a row misses, which is recorded
    here, so a run fails only when signoff says a bench did not finish or
    when a value is missing later."""
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", "2",
               "--out", str(out), *extra]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff_sim.log").write_text(run.stdout + run.stderr)
    if "not measured" in run.stdout or "exited with" in run.stdout \
            or not (ROOT / out / "spec" / "values.csv").is_file():
        raise RuntimeError(f"{' '.join(command)} failed (exit {run.returncode}), "
                           f"see {out}/signoff_sim.log")


def run_corner(config, runs, corner, rows):
    """The code searched at 27 C and 1.80 V, then the sp and noise benches at
    the four ends with that code held."""
    start = time.monotonic()
    trim_out = Path(runs) / corner / "trim"
    signoff_sim(config, trim_out, ["trim"], corner)
    trim_dir = ROOT / trim_out / "spec" / "trim" / corner
    code = trim_code((trim_dir / "command.log").read_text())
    trim = read_trim_values(ROOT / trim_out / "spec" / "values.csv", corner)

    ends_out = Path(runs) / corner / "ends"
    signoff_sim(config, ends_out, ["sp", "noise"], corner, "--at", f"code={code}",
                "--at", "temp=" + ",".join(str(t) for t in TEMPS),
                "--at", "vdd=" + ",".join(f"{v:.2f}" for v in SUPPLIES),
                "--at", f"lbond={trimmed.nominal('lbond')}")
    values = read_values(ROOT / ends_out / "spec" / "values.csv", corner, code, rows)
    cores = {}
    for bench in ("sp", "noise"):
        for folder in sorted((ROOT / ends_out / "spec" / bench).iterdir()):
            if trim_code((folder / "command.log").read_text()) != code:
                raise RuntimeError(f"{folder}: not run at code {code}")
            cores[folder.name + bench] = core_of((folder / "cells.spice").read_text())
    if len(cores) != 2 * len(ENDS):
        raise RuntimeError(f"{ends_out}: {len(cores)} sp and noise runs, "
                           f"{2 * len(ENDS)} expected")
    cores[trim_dir.name] = core_of((trim_dir / "cells.spice").read_text())
    if len(set(cores.values())) != 1:
        raise RuntimeError(f"{corner}: the runs simulated different cores")
    return dict(code=code, trim=trim, values=values, core=cores[trim_dir.name],
                minutes=(time.monotonic() - start) / 60)


def read_trim_values(path, corner):
    """{row: value} of the trim bench's rows at one corner."""
    found = {}
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            if line["row"] in TRIM_ROWS and line["where"] == corner:
                if line["row"] in found:
                    raise RuntimeError(f"{path}: {line['row']} twice at {corner}")
                found[line["row"]] = float(line["value"])
    missing = [row for row in TRIM_ROWS if row not in found]
    if missing:
        raise RuntimeError(f"{path}: no value for {', '.join(missing)} at {corner}")
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(header, lines):
    widths = [max(len(x[i]) for x in lines + [header]) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)

    def fmt(cells):
        return "  ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip()

    return [rule, fmt(header), rule, *[fmt(x) for x in lines], rule]


def report(commit, corners, left_out, results, failures, rows, minutes):
    trim_lines, end_lines, missed = [], [], []
    for corner in corners:
        if corner not in results:
            continue
        found = results[corner]
        code = found["code"]
        trim_lines.append([corner, f"{code:05b}b", f"{found['trim']['trim_headroom']:.0f}",
                           f"{found['trim']['gain_spread']:.2f}", found["core"]])
        for name in TRIM_ROWS:
            if not met(rows[name], found["trim"][name]):
                missed.append(f"{name} at {corner}, code {code:05b}b: "
                              f"{found['trim'][name]:.3f} ({bound(rows[name])})")
        for temp, vdd in ENDS:
            value = {row: found["values"][row, temp, vdd] for row in ROWS}
            end_lines.append([corner, f"{code:05b}b", f"{temp}", f"{vdd:.2f}",
                              f"{value['s21']:.2f}", f"{value['nf']:.2f}",
                              f"{value['s11']:.2f}", f"{value['lna_stability']:.4f}"])
            for row in ROWS:
                if not met(rows[row], value[row]):
                    missed.append(f"{row} at {corner}, {temp} C, {vdd:.2f} V, code "
                                  f"{code:05b}b: {value[row]:.3f} ({bound(rows[row])})")

    cores = {found["core"] for found in results.values()}
    if cores == {"extracted"}:
        core = ("The core is the netlist that Magic extracts from its layout in every run, "
                "and the regulator, the trim DAC and the inductors are their schematics.")
    else:
        core = ("The core is not the netlist that Magic extracts from its layout in every "
                "run: the last column of the first table gives the core of each corner's "
                "runs (extracted, schematic, or a netlist given in place of the layout).")
    intro = (f"The trim search and the sp and noise benches of the whole circuit, in its "
             f"package, were run by make crossings on commit {commit}. At each process and "
             f"passive corner below the code was searched at 27 C and 1.80 V and then held "
             f"at the four ends of -40 and 85 C with 1.62 and 1.98 V. Corners named without "
             f"rc use typical passives. {core} The run took {minutes:.0f} minutes.")
    bounds = "; ".join(f"{name} {bound(rows[name])}" for name in ROWS + TRIM_ROWS)
    text = [
        ".. Generated by orcette/crossings.py (make crossings); do not edit.",
        "",
        "Corner crossings",
        "================",
        "",
        *textwrap.wrap(intro, 76),
        "",
        "The codes found at 27 C and 1.80 V are listed in the following table, with the",
        "headroom left to either end of the range and the gain spread of the trim bench.",
        "",
        *table(["Corner", "Code", "Headroom", "Spread (dB)", "Core"], trim_lines),
        "",
        "The values at each end are listed in the following table. S11 is the largest",
        "over 2.40 to 2.48 GHz and mu the lowest of the differential and common-mode mu",
        "over the wide sweep.",
        "",
        *table(["Corner", "Code", "Temp (C)", "VDD (V)", "S21 (dB)", "NF (dB)",
                "S11 (dB)", "mu"], end_lines),
        "",
        *textwrap.wrap(f"The rows judged are {bounds}.", 76),
        "",
    ]
    if left_out:
        text += textwrap.wrap("These corners were left out of this run: "
                              + ", ".join(left_out) + ".", 76) + [""]
    if failures:
        text += ["These corners failed to run:", ""]
        text += [f"- {corner}: {message.splitlines()[0]}" for corner, message in failures]
        text.append("")
    if missed:
        text += [f"These values missed their rows ({len(missed)}):", ""]
        text += [f"- {m}" for m in missed]
    elif not failures:
        text.append("Every value met its row.")
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orcette.crossings")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--corners", help="a few of the corners, with commas between them")
    parser.add_argument("--parallel", type=int, default=2,
                        help="corners run at once, each on two cores")
    args = parser.parse_args(argv)

    corners, rows = read_config(args.config)
    chosen = args.corners.split(",") if args.corners else corners
    unknown = [c for c in chosen if c not in corners]
    if unknown:
        raise RuntimeError(f"{args.config} has no corner {', '.join(unknown)}")
    missing = [row for row in ROWS + TRIM_ROWS if row not in rows]
    if missing:
        raise RuntimeError(f"{args.config} has no row {', '.join(missing)}")

    start = time.monotonic()
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        jobs = {c: pool.submit(run_corner, args.config, args.runs, c, ROWS) for c in chosen}
        for corner, job in jobs.items():
            try:
                results[corner] = job.result()
                print(f"{corner}: code {results[corner]['code']:05b}b, "
                      f"{results[corner]['minutes']:.1f} min", file=sys.stderr)
            except (RuntimeError, KeyError, ValueError, OSError) as e:
                failures.append((corner, str(e)))
                print(f"{corner}: {e}", file=sys.stderr)

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    left_out = [c for c in corners if c not in chosen]
    minutes = (time.monotonic() - start) / 60
    doc = ROOT / args.doc
    doc.write_text(report(commit, chosen, left_out, results, failures, rows, minutes))
    print(f"wrote {args.doc} in {minutes:.1f} min", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, OSError, subprocess.CalledProcessError) as e:
        print(f"orcette.crossings: {e}", file=sys.stderr)
        sys.exit(1)
