# ----------------------------------------------------------------------------
# selftrim.py   whole self-trim loop with the search in Icarus
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.selftrim` in a signoff command bench. The
search logic runs inside ngspice on the whole circuit until done rises,
the code is read from its buffered outputs, and S21 is taken at that code
by an sp run in the trim search's session, beside the code that the pin
search picks at the same temperature and supply."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import trim, trimmed
from .post import figure, only_plot
from .rawfile import RawFileError, find_vector

ROOT = Path(__file__).resolve().parent.parent
BENCH = "selftrim"
WRAPPER = ROOT / "bench" / "orcette_search_cosim.sv"
RTL = ROOT / "rtl" / "orcette_search.sv"
TOP = "orcette_search_cosim"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")
CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
# Bench parameters that `signoff sim --at` may set, as SIGNOFF_NAME
PARAMETERS = ("wake_cycles", "settle_cycles", "chop_cycles", "tstep")
CODE_NODES = tuple(f"v(code{bit})" for bit in reversed(range(trim.BITS)))
# A logic level is read below 30 % or above 70 % of the supply
LOW, HIGH = 0.3, 0.7


# ----------------------------------------------------------------------------
# Deck and logic
# ----------------------------------------------------------------------------

def parameter(text, name):
    """The value of the single `.param NAME = value` line of a deck."""
    found = re.findall(rf"^\.param {name}\s*=\s*(\S+)$", text, re.M)
    if len(found) != 1:
        raise RawFileError(f"bench/{BENCH}.sp: no single '.param {name}' line")
    return found[0]


def kit_cell(text, name):
    """The subcircuit `name` of a standard-cell netlist, as it stands."""
    found = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.M | re.S)
    if not found:
        raise RawFileError(f"no subcircuit {name} in the standard cells")
    return found.group(0) + "\n"


def deck(folder):
    """The bench deck with the corner's header and netlist, at the pins'
    midscale code, and the kit's buffer and inverter ahead of the final
    .end."""
    path = trimmed.deck(BENCH, trim.UNTRIMMED, folder)
    text = path.read_text()
    for name in PARAMETERS:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            parameter(text, name)
            text = re.sub(rf"^(\.param {name} +)= \S+$",
                          lambda found: f"{found.group(1)}= {value}", text, flags=re.M)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS
    library = cells.read_text()
    kit = "".join(kit_cell(library, name) for name in KIT_CELLS)
    head, end = text.rsplit("\n.end", 1)
    path.write_text(f"{head}\n* Standard cells from {cells}\n{kit}.end{end}")
    return path


def compile_logic(folder, wake, settle, chop):
    """The wrapper and RTL built for ivlng as orcette_search_cosim.vvp."""
    target = folder / f"{TOP}.vvp"
    run = subprocess.run(
        ["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.WAKE_CYCLES={wake}",
         f"-P{TOP}.SETTLE_CYCLES={settle}", f"-P{TOP}.CHOP_CYCLES={chop}",
         "-o", str(target), str(WRAPPER), str(RTL)],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RawFileError(f"iverilog failed on the search logic, see {folder / 'iverilog.log'}")
    return target


# ----------------------------------------------------------------------------
# Reading the loop
# ----------------------------------------------------------------------------

def level(volts, vdd, name):
    """0 or 1 for a CMOS level; anything between fails."""
    if volts < LOW * vdd:
        return 0
    if volts > HIGH * vdd:
        return 1
    raise RawFileError(f"{name} ends at {volts:.3f} V, neither 0 nor 1 at {vdd} V")


def final_code(ends, vdd):
    """The code on the buffered outputs at the end of the run, from the
    last value of each of code4 to code0."""
    code = 0
    for node in CODE_NODES:
        code = 2 * code + level(ends[node], vdd, node)
    return code


def done_time(t, done, vdd, after):
    """The time at which done last rose through half the supply after
    `after`, or None when it did not."""
    high = done > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    rises = rises[t[rises] > after]
    if len(rises) == 0 or not high[-1]:
        return None
    k = rises[-1]
    return float(np.interp(vdd / 2, done[k - 1:k + 1], t[k - 1:k + 1]))


def transient_seconds(stdout):
    """ngspice's own transient time, from `rusage trantime`."""
    found = re.findall(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)", stdout, re.M)
    if len(found) != 1:
        raise RawFileError("no single transient analysis time in the ngspice output")
    return float(found[0])


def loop(folder):
    """Runs the whole loop and returns the code that it found. A comment
    line gives the time that done rose, the simulated length and
    ngspice's own transient time."""
    path = deck(folder)
    text = path.read_text()
    wake, settle, chop = (round(float(parameter(text, n)))
                          for n in ("wake_cycles", "settle_cycles", "chop_cycles"))
    compile_logic(folder, wake, settle, chop)
    vdd = float(os.environ["SIGNOFF_VDD"])
    after = float(spice_number(parameter(text, "tstart")))

    begun = time.monotonic()
    stdout = trim.ngspice(path)
    wall = time.monotonic() - begun
    plot = only_plot(folder / f"{BENCH}.raw")
    t = np.real(find_vector(plot, "time"))
    rose = done_time(t, np.real(find_vector(plot, "v(done)")), vdd, after)
    if rose is None:
        raise RawFileError(f"done did not rise within {t[-1] * 1e6:.3f} us, "
                           f"so the search never finished")
    ends = {node: float(np.real(find_vector(plot, node))[-1]) for node in CODE_NODES}
    code = final_code(ends, vdd)
    print(f"# loop: WAKE_CYCLES {wake}, SETTLE_CYCLES {settle}, CHOP_CYCLES {chop}, done at "
          f"{rose * 1e6:.3f} us, {t[-1] * 1e6:.3f} us simulated, "
          f"{len(t)} points, ngspice {transient_seconds(stdout):.0f} s "
          f"({wall:.0f} s with set-up)")
    return code


def spice_number(text):
    """A SPICE number with an engineering suffix, as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise RawFileError(f"cannot read the number {text}")
    return float(found.group(1)) * scale.get(found.group(2), 1)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    temp = int(temp) if temp.is_integer() else temp
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = loop(folder)

    # S21 at the loop's code, beside the pin search at the same point
    with trim.session(folder, temp, vdd) as spice:
        def gain(c):
            return trim.code_gain(spice, folder, temp, vdd, c)
        pins, gains = trim.successive_approximation(gain, trim.TARGET_DB)
        if code not in gains:
            gains[code] = gain(code)
    print(f"# pin search: {trim.binary(pins)}, {gains[pins]:.2f} dB; "
          f"loop: {trim.binary(code)}, {gains[code]:.2f} dB")
    figure("selftrim_code", code)
    figure("selftrim_s21_db", gains[code])
    figure("selftrim_error_db", gains[code] - trim.TARGET_DB)
    figure("selftrim_code_offset", code - pins)


if __name__ == "__main__":
    try:
        main()
    except (RawFileError, ValueError, KeyError, OSError) as e:
        print(f"orcette.selftrim: {e}", file=sys.stderr)
        sys.exit(1)
