# ----------------------------------------------------------------------------
# trimmed.py   a bench deck run at the corner's trimmed code
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.trimmed BENCH` in a signoff command bench. The
trim code is searched at 27 C and 1.80 V as in orcette.trim, then
bench/BENCH.sp runs at the corner with that code and its post prints the
figures. A code given with `signoff sim --at code=N` skips the search."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import mixedmode, post, trim
from .rawfile import RawFileError

ROOT = Path(__file__).resolve().parent.parent
CODE_LINE = re.compile(r"^\.param code = \d+$", re.M)
FIGURE_LINE = re.compile(r"^[a-z][a-z0-9_]* = [-+0-9.e]+$")
# Bench parameters that a row may set with `at`, as SIGNOFF_NAME
PARAMETERS = ("lbond", "pin", "outref")
# The self-trim's cells, which the tap bench takes out for its reference
DETECTOR_LINE = re.compile(r"^x\S*\s.*\sorcette_(detector|comparator)\s*$", re.M)


def nominal(name):
    """The value of .param NAME in bench/package.sp, for a run at the
    nominal package where a row also sets NAME with `at`."""
    found = re.findall(rf"^\.param {name}\s*=\s*(\S+)$",
                       (ROOT / "bench" / "package.sp").read_text(), re.M)
    if len(found) != 1:
        raise RawFileError(f"bench/package.sp: no single '.param {name}' line")
    return found[0]


def deck(bench, code, folder, bare=False):
    """bench/BENCH.sp at one code with the corner's header, in folder; bare
    takes the detector and comparator out of the top level."""
    body = trim.inlined(ROOT / "bench" / f"{bench}.sp")
    if bare:
        if len(DETECTOR_LINE.findall(body)) != 2:
            raise RawFileError(f"bench/{bench}.sp: no single detector and comparator instance")
        body = DETECTOR_LINE.sub(lambda found: f"* {found.group(0)}", body)
    if len(CODE_LINE.findall(body)) != 1:
        raise RawFileError(f"bench/{bench}.sp: no single '.param code' line")
    title, rest = body.split("\n", 1)
    rest = CODE_LINE.sub(f".param code = {code}", rest)

    # The bench's own .param line comes after the header and would win
    for name in PARAMETERS:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            continue
        line = re.compile(rf"^(\.param {name} +)= \S+$", re.M)
        if len(line.findall(rest)) != 1:
            raise RawFileError(f"bench/{bench}.sp: no single '.param {name}' line")
        rest = line.sub(lambda found: f"{found.group(1)}= {value}", rest)
    text = (f"{title}, code {trim.binary(code)}\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".temp {os.environ['SIGNOFF_TEMP']}\n"
            f".param vdd = {os.environ['SIGNOFF_VDD']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n" + rest)
    path = folder / f"{bench}.sp"
    path.write_text(text)
    return path


def tap_figures(folder):
    """S21 and the largest Sdd11 in the band (sp), and NF (noise), at F0 in
    dB, from the raw files of the sp and noise decks run in folder."""
    band = mixedmode.mixed_mode(
        mixedmode.network_from_plot(post.only_plot(folder / "sp_band.raw")), **post.PORTS)
    k = mixedmode.frequency_index(band.f, post.F0)
    f, nf = post.noise_figure_sweep(folder)
    return dict(s21=20 * np.log10(abs(band.dd[k, 1, 0])),
                s11=mixedmode.sdd11_max_db(band, *post.BAND),
                nf=float(nf[mixedmode.frequency_index(f, post.F0)]))


def tap(code, folder):
    """What the detector's taps cost with the detector off: the sp and noise
    decks with the self-trim's cells and without them."""
    figures = {}
    for bare in (False, True):
        where = folder / ("bare" if bare else "tapped")
        where.mkdir(exist_ok=True)
        for bench in ("sp", "noise"):
            trim.ngspice(deck(bench, code, where, bare=bare))
        figures[bare] = tap_figures(where)
    for name in ("s21", "s11", "nf"):
        post.figure(f"tap_{name}_change_db", figures[False][name] - figures[True][name])


def searched(folder):
    """The code given with `signoff sim --at code=N` and no gains, or else
    the code that the trim search at 27 C and 1.80 V chooses and the gain
    of every code that it ran."""
    if "SIGNOFF_CODE" in os.environ:
        return round(float(os.environ["SIGNOFF_CODE"])), None
    return trim.search(folder)


def chosen_code(folder):
    return searched(folder)[0]


def main(argv):
    if len(argv) != 2 or argv[1] not in (*post.BENCHES, "tap"):
        print("usage: python3 -m orcette.trimmed BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        code, gains = searched(folder)
        if bench == "tap":
            post.figure("code", code)
            tap(code, folder)
            return 0
        stdout = trim.ngspice(deck(bench, code, folder))
        post.figure("code", code)
        if gains is not None:
            post.figure("trimmed_s21_db", gains[code])
            post.figure("held_s21_db", gains[trim.UNTRIMMED])
            post.figure("headroom_codes", min(code, trim.LAST_CODE - code))
        for line in stdout.splitlines():
            if FIGURE_LINE.match(line):
                print(line)
        post.BENCHES[bench](folder)
    except (RawFileError, ValueError, KeyError, OSError) as e:
        print(f"orcette.trimmed {bench}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
