# ----------------------------------------------------------------------------
# flow.py   trim search through OpenROAD-flow-scripts on sky130hd
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.flow [FOLDER]` in a signoff command bench.
FOLDER defaults to $SIGNOFF_DIR and becomes the flow's WORK_HOME. The
figures are read from the final database by OpenROAD at the slow and the
fast corner, and from the detailed router's DRC report."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
REPORT   = ROOT / "flow" / "report.tcl"
DESIGN   = "orcette_search"
PLATFORM = "sky130hd"
VIEWS    = ("SLOW_LIB_FILES", "FAST_LIB_FILES")

SLACKS  = tuple(f"{check}_slack_{corner}_ns"
                for corner in ("slow", "fast") for check in ("setup", "hold"))
COUNTS  = ("antenna_violations",)
AREAS   = ("cell_area_um2",)
IMAGE   = "final_routing.webp.png"
PIXELS  = 560


class FlowError(Exception):
    pass


def cores():
    """NUM_CORES when it is set, else the cores that this process may use."""
    if os.environ.get("NUM_CORES"):
        return int(os.environ["NUM_CORES"])
    return len(os.sched_getaffinity(0))


def report_figures(text):
    """The figures that report.tcl prints, each on exactly one line."""
    found = {}
    for name in SLACKS + COUNTS + AREAS:
        lines = [line for line in text.splitlines() if re.match(rf"{name}\b", line)]
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} lines of {name}, one expected")
        pattern = r"\d+" if name in COUNTS else r"-?\d+(?:\.\d+)?"
        match = re.fullmatch(rf"{name} = ({pattern})\s*", lines[0])
        if not match:
            raise FlowError(f"unreadable line: {lines[0]!r}")
        value = float(match.group(1))
        # An unconstrained design reads as a slack of about 1e30 s
        if name in SLACKS and not abs(value) < 1e3:
            raise FlowError(f"{name} = {value}: no constrained path")
        found[name] = int(value) if name in COUNTS else value
    return found


def drc_violations(text):
    """Entries of the detailed router's DRC report; an empty report has none."""
    entries = re.findall(r"^\s*violation type:", text, re.MULTILINE)
    if text.strip() and not entries:
        raise FlowError("DRC report holds no violation entries but is not empty")
    return len(entries)


def make(folder, *targets, **options):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores()}", *targets]
    return subprocess.run(command, **options)


def run_flow(folder):
    with open(folder / "flow.log", "w") as log:
        finished = make(folder, stdout=log, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        tail = (folder / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def views(folder):
    """The slow and fast Liberty files as the flow's settings give them."""
    finished = make(folder, "-s", *(f"print-{name}" for name in VIEWS),
                    capture_output=True, text=True)
    found = {}
    for line in finished.stdout.splitlines():
        name, _, value = line.partition(":")
        if name in VIEWS and value.split():
            found[name] = value.strip()
    if finished.returncode != 0 or set(found) != set(VIEWS):
        raise FlowError(f"the flow's Liberty settings are unreadable: {finished.stdout!r}")
    return found


def run_report(folder, results):
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    environment = dict(os.environ, RESULTS_DIR=str(results), **views(folder))
    finished = subprocess.run(["openroad", "-no_init", "-exit", str(REPORT)],
                              env=environment, capture_output=True, text=True)
    (folder / "report.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise FlowError(f"openroad stopped with code {finished.returncode}")
    return finished.stdout


def shrink_image(reports, target):
    """A small copy of the flow's own picture of the routed block, if it
    drew one; the figures do not depend on it."""
    source = reports / IMAGE
    if not source.is_file():
        return False
    from PIL import Image
    with Image.open(source) as image:
        small = image.convert("RGB").resize((PIXELS, PIXELS), Image.LANCZOS)
        small.quantize(colors=64).save(target, optimize=True)
    return True


def main(argv):
    try:
        if len(argv) > 1:
            folder = Path(argv[1])
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise FlowError("give a folder, or run under signoff")
        folder = folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)

        began = time.monotonic()
        run_flow(folder)
        print(f"# flow took {time.monotonic() - began:.0f} s on {cores()} cores")

        results = folder / "results" / PLATFORM / DESIGN / "base"
        reports = folder / "reports" / PLATFORM / DESIGN / "base"
        found = report_figures(run_report(folder, results))
        drc = reports / "5_route_drc.rpt"
        if not drc.is_file():
            raise FlowError(f"{drc} is missing")
        found["drc_violations"] = drc_violations(drc.read_text())
        if shrink_image(reports, folder / "layout.png"):
            print(f"# layout picture in {folder / 'layout.png'}")

        for name in SLACKS:
            print(f"{name} = {found[name]:.4f}")
        for name in ("drc_violations",) + COUNTS:
            print(f"{name} = {found[name]}")
        for name in AREAS:
            print(f"{name} = {found[name]:.1f}")
    except (FlowError, OSError, ValueError) as e:
        print(f"orcette.flow: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
