# ----------------------------------------------------------------------------
# trim.py   trim code search at 27 C and the held-code spread
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.trim` in a signoff command bench. The code
is chosen at 27 C and 1.80 V from S21 at 2.44 GHz by successive
approximation, then held at the four crossings of 1.62 and 1.98 V with
-40 and 85 C. This bench also sweeps every code at 27 C and 1.80 V, to
plot the DAC and to check the search against the nearest code."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import mixedmode
from .post import F0, PORTS, figure, only_plot
from .rawfile import RawFileError

# The target sits near the middle of the gains that the four corners
# reach at midscale, with a code or more of range left at either end for
# the mismatch of the replica, the regulator and the DAC.
TARGET_DB = 16.6
BITS = 5
LAST_CODE = 2 ** BITS - 1
UNTRIMMED = 2 ** (BITS - 1)
TRIM_POINT = (27, 1.80)
CROSSINGS = ((-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98))
ROOT = Path(__file__).resolve().parent.parent

DECK = """\
* orcette trim: S21 at 2.44 GHz, {temp} C, {vdd} V
.include {header}
.temp {temp}
.param vdd = {vdd}
.param code = {untrimmed}
.include {netlist}
{benches}btemp tprobe 0 v = temper
.end
"""


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def successive_approximation(measure, target, bits=BITS):
    """The code whose gain is nearest the target, found by trying each bit
    from the top and keeping it while the gain stays at or below the
    target, then taking the nearer of the last code kept and the one
    above it. measure(code) gives the gain of a code; the gain must rise
    with the code. Returns the code and the gain of every code tried."""
    gains = {}

    def gain(code):
        if code not in gains:
            gains[code] = float(measure(code))
        return gains[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if gain(trial) <= target:
            code = trial
    pair = {c: gain(c) for c in (code, code + 1) if c < 2 ** bits}
    codes = sorted(gains)
    for lower, upper in zip(codes, codes[1:]):
        if gains[upper] <= gains[lower]:
            raise ValueError(f"the gain falls from code {lower} to code {upper} "
                             f"({gains[lower]:.3f} to {gains[upper]:.3f} dB), so "
                             f"the search cannot rely on the DAC")
    return nearest_code(pair, target), gains


class Session:
    """ngspice in pipe mode on one deck, fed one command group at a time.
    Its output is kept beside the deck as .log; any error voids the run."""

    # ngspice asks this on a parameter error and waits on its input, which
    # would hold both ends of the pipe, so it is answered no and fails.
    QUESTION = b"y/n ?"

    def __init__(self, deck):
        self.deck = deck
        self.log = []
        self.count = 0
        self.pending = b""
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=deck.parent,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def send(self, text):
        """Writes to ngspice, which may have stopped already; the output
        then says why."""
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            pass

    def lines(self):
        """Whole lines of output as they come."""
        while True:
            asked = self.pending.find(self.QUESTION)
            if asked >= 0:
                end = asked + len(self.QUESTION)
                question, self.pending = self.pending[:end], self.pending[end:]
                self.send(b"n\n")
                yield question.decode(errors="replace") + " n"
            while b"\n" in self.pending:
                line, self.pending = self.pending.split(b"\n", 1)
                yield line.decode(errors="replace")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                return
            self.pending += chunk

    def run(self, commands):
        self.count += 1
        mark = f"@@ step {self.count} done"
        self.send(("\n".join(commands) + f"\necho {mark}\n").encode())
        output = []
        for line in self.lines():
            if line.strip() == mark:
                break
            output.append(line)
        else:
            self.log += output
            self.close()
            raise RawFileError(f"{self.deck}: ngspice stopped, see {self.deck.with_suffix('.log').name}")
        self.log += output
        text = "\n".join(output)
        if "error" in text.lower():
            self.close()
            raise RawFileError(f"{self.deck}: ngspice failed, see {self.deck.with_suffix('.log').name}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.send(b"quit\n")
            self.log += list(self.lines())
            self.process.wait()
        self.deck.with_suffix(".log").write_text("\n".join(self.log) + "\n")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def session(folder, temp, vdd):
    """An ngspice session on the trim deck at one temperature and supply,
    checked to run at them."""
    stem = run_stem(temp, vdd)
    deck = folder / f"{stem}.sp"
    deck.write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        benches=inlined(ROOT / "bench" / "supplies.sp") + inlined(ROOT / "bench" / "ports.sp"),
        temp=temp, vdd=vdd, untrimmed=UNTRIMMED))
    spice = Session(deck)
    try:
        stdout = spice.run(["set num_threads=1", "op", "print v(tprobe) v(vdd)"])

        # The header sets the corner's own temperature and supply first
        for name, value, unit in (("v(tprobe)", temp, "C"), ("v(vdd)", vdd, "V")):
            seen = [line.split("=")[1] for line in stdout.splitlines()
                    if line.startswith(f"{name} =")]
            if len(seen) != 1 or abs(float(seen[0]) - value) > 1e-6:
                raise RawFileError(f"{deck}: the run is not at {value} {unit}")
    except (RawFileError, ValueError):
        spice.close()
        raise
    return spice


def code_gain(spice, folder, temp, vdd, code):
    """S21 at F0 in dB at one code, from an sp run in the session."""
    if not 0 <= code <= LAST_CODE:
        raise ValueError(f"code {code} is outside 0 to {LAST_CODE}")
    raw = f"{run_stem(temp, vdd)}_{code}.raw"
    spice.run([f"alterparam code = {code}", "reset", "sp lin 3 2.43g 2.45g", f"write {raw}"])
    return sdd21_db(folder / raw)


def search(folder, temp=TRIM_POINT[0], vdd=TRIM_POINT[1], target=TARGET_DB):
    """The code found by successive approximation at one temperature and
    supply, and the gain of every code run on the way."""
    with session(folder, temp, vdd) as spice:
        return successive_approximation(
            lambda code: code_gain(spice, folder, temp, vdd, code), target)


def s21_db(folder, temp, vdd, codes):
    """S21 at F0 in dB for each code, at one temperature and supply."""
    with session(folder, temp, vdd) as spice:
        return {code: code_gain(spice, folder, temp, vdd, code) for code in codes}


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


def binary(code):
    """A code as the pins carry it, 00100b for code 4."""
    return f"{code:0{BITS}b}b"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Every code at the trim point, then the search over the same gains
    at_trim = s21_db(folder, *TRIM_POINT, codes=range(LAST_CODE + 1))
    code, tried = successive_approximation(at_trim.__getitem__, TARGET_DB)
    nearest = nearest_code(at_trim, TARGET_DB)
    print(f"# search: codes {', '.join(binary(c) for c in tried)} tried, "
          f"{binary(code)} chosen, {binary(nearest)} nearest of all")

    held = {TRIM_POINT: at_trim[code]}
    untrimmed = {TRIM_POINT: at_trim[UNTRIMMED]}
    for point in CROSSINGS:
        gains = s21_db(folder, *point, codes=sorted({code, UNTRIMMED}))
        held[point] = gains[code]
        untrimmed[point] = gains[UNTRIMMED]
    for (temp, vdd), gain in held.items():
        print(f"# {temp} C, {vdd:.2f} V: S21 {gain:.2f} dB at code "
              f"{binary(code)}, {untrimmed[(temp, vdd)]:.2f} dB at {binary(UNTRIMMED)}")
    figure("code", code)
    figure("search_miss_codes", abs(code - nearest))
    figure("headroom_codes", min(code, LAST_CODE - code))
    figure("spread_db", spread_db(held.values(), TARGET_DB))
    figure("spread_untrimmed_db", spread_db(untrimmed.values(), TARGET_DB))


if __name__ == "__main__":
    try:
        main()
    except (RawFileError, ValueError, KeyError) as e:
        print(f"orcette.trim: {e}", file=sys.stderr)
        sys.exit(1)
