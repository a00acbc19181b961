# ----------------------------------------------------------------------------
# trim.py   trim code search at 27 C and the held-code spread
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.trim` in a signoff command bench. The code
is chosen at 27 C and 1.80 V from S21 at 2.44 GHz, then held at the four
crossings of 1.62 and 1.98 V with -40 and 85 C."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import mixedmode
from .post import F0, PORTS, figure, only_plot
from .rawfile import RawFileError

# The ss part with high passives and the ff part with low passives need
# the codes furthest apart. At 27 C and 1.80 V code 2 of every corner lies
# below 16.04 dB and code 13 above 17.24 dB, and the target sits between.
TARGET_DB = 16.6
TRIM_POINT = (27, 1.80)
CROSSINGS = ((-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98))
UNTRIMMED = 8
ROOT = Path(__file__).resolve().parent.parent

DECK = """\
* orcette trim: S21 at 2.44 GHz, {temp} C, {vdd} V
.include {header}
.temp {temp}
.param vdd = {vdd}
.param code = 8
.include {netlist}
{benches}btemp tprobe 0 v = temper
.control
set num_threads=1
op
print v(tprobe) v(vdd)
foreach trim {codes}
  alterparam code = $trim
  reset
  sp lin 3 2.43g 2.45g
  write {stem}_{{$trim}}.raw
end
.endc
.end
"""


def s21_db(folder, temp, vdd, codes):
    """S21 at F0 in dB for each code, at one temperature and supply."""
    stem = run_stem(temp, vdd)
    deck = folder / f"{stem}.sp"
    deck.write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        benches=inlined(ROOT / "bench" / "supplies.sp") + inlined(ROOT / "bench" / "ports.sp"),
        temp=temp, vdd=vdd, stem=stem, codes=" ".join(str(c) for c in codes)))
    stdout = ngspice(deck)

    # The header sets the corner's own temperature and supply first
    for name, value, unit in (("v(tprobe)", temp, "C"), ("v(vdd)", vdd, "V")):
        seen = [line.split("=")[1] for line in stdout.splitlines()
                if line.startswith(f"{name} =")]
        if len(seen) != 1 or abs(float(seen[0]) - value) > 1e-6:
            raise RawFileError(f"{deck}: the run is not at {value} {unit}")
    return {code: sdd21_db(folder / f"{stem}_{code}.raw") for code in codes}


def run_stem(temp, vdd):
    """The name of the deck at one temperature and supply, trim_27C_1v80
    at 27 C and 1.80 V; its raw files add _CODE."""
    return f"trim_{temp}C_{vdd:.2f}".replace("-", "n").replace(".", "v")


def sdd21_db(raw):
    """Sdd21 at F0 in dB of the sp run in raw."""
    mm = mixedmode.mixed_mode(mixedmode.network_from_plot(only_plot(raw)), **PORTS)
    return float(20 * np.log10(abs(mm.dd[mixedmode.frequency_index(mm.f, F0), 1, 0])))


def ngspice(deck):
    """Runs a deck in its folder, keeps its output beside it as .log and
    returns the standard output; any error voids the run."""
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                         capture_output=True, text=True)
    deck.with_suffix(".log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        raise RawFileError(f"{deck}: ngspice failed, see {deck.with_suffix('.log').name}")
    return run.stdout


def inlined(path):
    """A bench file with its includes inlined, less the core's schematic,
    which the netlist under test replaces."""
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\.include\s+(\S+)", line)
        if not found:
            lines.append(line)
            continue
        target = (path.parent / found.group(1)).resolve()
        if target.name != "orcette_core.sp":
            lines.append(f"* {line}")
            lines += inlined(target).splitlines()
    return "\n".join(lines) + "\n"


def nearest_code(gains, target):
    """The code whose gain is nearest the target; of two equally near, the
    lower code."""
    return min(sorted(gains), key=lambda code: abs(gains[code] - target))


def spread_db(gains, target):
    """Twice the largest distance of the gains from the target."""
    if not gains:
        raise ValueError("no gains to take a spread of")
    return 2 * max(abs(g - target) for g in gains)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    at_trim = s21_db(folder, *TRIM_POINT, codes=range(16))
    code = nearest_code(at_trim, TARGET_DB)
    held = {TRIM_POINT: at_trim[code]}
    untrimmed = {TRIM_POINT: at_trim[UNTRIMMED]}
    for point in CROSSINGS:
        gains = s21_db(folder, *point, codes=sorted({code, UNTRIMMED}))
        held[point] = gains[code]
        untrimmed[point] = gains[UNTRIMMED]
    for (temp, vdd), gain in held.items():
        print(f"# {temp} C, {vdd:.2f} V: S21 {gain:.2f} dB at code "
              f"{code:04b}b, {untrimmed[(temp, vdd)]:.2f} dB at 1000b")
    figure("code", code)
    figure("headroom_codes", min(code, 15 - code))
    figure("spread_db", spread_db(held.values(), TARGET_DB))
    figure("spread_untrimmed_db", spread_db(untrimmed.values(), TARGET_DB))


if __name__ == "__main__":
    try:
        main()
    except (RawFileError, ValueError, KeyError) as e:
        print(f"orcette.trim: {e}", file=sys.stderr)
        sys.exit(1)
