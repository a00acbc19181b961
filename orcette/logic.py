# ----------------------------------------------------------------------------
# logic.py   trim search testbench under Icarus Verilog
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.logic [FOLDER]` in a signoff command bench.
FOLDER defaults to $SIGNOFF_DIR. The testbench is compiled and run there,
its output is kept as logic.log, and its two figures are printed."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "orcette_search.sv", ROOT / "bench" / "orcette_search_tb.sv")
TOP     = "orcette_search_tb"
FIGURES = ("failures", "search_cycles")


class LogicError(Exception):
    pass


def figures(text):
    """The testbench's figures, each on exactly one line of its own as a
    whole number."""
    found = {}
    for name in FIGURES:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if len(lines) != 1:
            raise LogicError(f"{len(lines)} lines of {name}, one expected")
        match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
        if not match:
            raise LogicError(f"unreadable line: {lines[0]!r}")
        found[name] = int(match.group(1))
    return found


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)

    # Compile
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image),
                               *map(str, SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed:\n{compiled.stderr.strip()}")

    # Simulate
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                               capture_output=True, text=True)
    (folder / "logic.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise LogicError(f"vvp stopped with code {simulated.returncode}")
    return simulated.stdout


def main(argv):
    try:
        if len(argv) > 1:
            folder = Path(argv[1])
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise LogicError("give a folder, or run under signoff")
        output = run(folder.resolve())
        found = figures(output)
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(f"# {line}")
        for name, value in found.items():
            print(f"{name} = {value}")
    except (LogicError, OSError) as e:
        print(f"orcette.logic: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
