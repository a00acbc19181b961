# ----------------------------------------------------------------------------
# decisions.py   self-trim search through simulated detector decisions
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.decisions` in a signoff command bench. At each
code that the search tries, an AC run of the whole circuit with the
detector on gives the calibration tone's voltages at the die pads and
outputs; bench/decision.sp then drives the detector pair and comparator
alone with them through one chopped comparison, and the search keeps the
bit when the comparator says the gain is below the balance. S21 at the
code found is taken with the detector off, as the part is used."""

import math
import os
import re
import sys
from pathlib import Path

from . import trim
from .post import F0, figure
from .rawfile import RawFileError

TONE_DBM = -40.0
NODES = {"inp": "pin_inp", "inn": "pin_inn", "srcp": "xdut.s1p", "srcn": "xdut.s1n",
         "outp": "outp", "outn": "outn"}
# Both input ports driven, ac 1 and ac 1 at 180 deg behind 50 ohm each: a
# 2 V differential EMF into 100 ohm
PORT_DBM = 10 * math.log10(2.0 ** 2 / (8 * 100) / 1e-3)
PARAMETER_LINE = re.compile(rf"^\.param (dc|amp|ph)_({'|'.join(NODES)}) +=\s+\S+$", re.M)
RESULT_LINE = re.compile(r"^(decision|off_current_ua) = (\S+)$", re.M)
VALUE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search_path(decide, bits=trim.BITS):
    """The search of the logic: each bit from the top is tried on the code
    so far and kept when decide(trial) is 0 (gain below the balance).
    Returns the code and the decisions in the order made."""
    code = 0
    made = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        decision = decide(trial)
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} at code {trial} is not 0 or 1")
        made.append((trial, decision))
        if decision == 0:
            code = trial
    return code, made


# ----------------------------------------------------------------------------
# Tone at the taps
# ----------------------------------------------------------------------------

def tone_scale(tone_dbm):
    """Factor from the AC run's drive to the calibration tone's level."""
    return 10 ** ((tone_dbm - PORT_DBM) / 20)


def node_values(stdout):
    """The `name = value` lines of one step's output."""
    values = {}
    for name, value in VALUE_LINE.findall(stdout):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def pin_commands(code, vdd):
    """alter commands that set the trim pins and en of bench/references.sp
    as code and detector_en = 1 would."""
    levels = [(f"vtrim{bit}", vdd * (code >> bit & 1)) for bit in reversed(range(trim.BITS))]
    return [f"alter {source} dc = {level:.9g}" for source, level in levels + [("ven", vdd)]]


def tap_tone(spice, code, vdd, tone_dbm):
    """DC level, peak amplitude (V) and phase (deg) of the tone at each tap
    node, from an AC run at one code with the detector on."""
    # The pins and en are set on their sources by alter, which needs no
    # reset, and the DC levels come from the operating point that the AC run
    # keeps (keepopinfo) instead of a separate op. This cut the five codes'
    # AC steps from 16 s to 7 s of CPU at tt, with the same tap values to
    # machine precision.
    commands = pin_commands(code, vdd)
    commands += ["alter vp2 acmag = 1", "alter vp2 acphase = 180", "option keepopinfo",
                 f"ac lin 1 {F0:g} {F0:g}"]
    for name, node in NODES.items():
        commands += [f"let re_{name} = real(v({node}))", f"let im_{name} = imag(v({node}))"]
    commands += ["print " + " ".join(f"re_{name} im_{name}" for name in NODES),
                 "setplot previous", "echo operating_point = $curplotname"]
    commands += [f"let dc_{name} = v({node})" for name, node in NODES.items()]
    commands += ["print " + " ".join(f"dc_{name}" for name in NODES)]
    stdout = spice.run(commands)
    if "operating_point = AC Operating Point" not in stdout.splitlines():
        raise RawFileError(f"code {code}: no operating point kept from the AC run")
    values = node_values(stdout)
    scale = tone_scale(tone_dbm)
    tone = {}
    for name in NODES:
        missing = [key for key in (f"dc_{name}", f"re_{name}", f"im_{name}") if key not in values]
        if missing:
            raise RawFileError(f"code {code}: no {', '.join(missing)} in the AC run")
        phasor = complex(values[f"re_{name}"], values[f"im_{name}"]) * scale
        tone[name] = (values[f"dc_{name}"], abs(phasor), math.degrees(math.atan2(phasor.imag, phasor.real)))
    return tone


# ----------------------------------------------------------------------------
# One decision
# ----------------------------------------------------------------------------

def decision_deck(folder, code, tone):
    """bench/decision.sp with the corner's header and the tone at one code."""
    body = (trim.ROOT / "bench" / "decision.sp").read_text()
    found = PARAMETER_LINE.findall(body)
    expected = {(kind, name) for kind in ("dc", "amp", "ph") for name in NODES}
    if sorted(found) != sorted(expected):
        raise RawFileError("bench/decision.sp: no single '.param' line for each tap value")
    title, rest = body.split("\n", 1)

    def value(found):
        kind, name = found.group(1), found.group(2)
        level = tone[name][("dc", "amp", "ph").index(kind)]
        return f".param {kind}_{name} = {level:.9g}"

    rest = PARAMETER_LINE.sub(value, rest)
    path = folder / f"decision_{code}.sp"
    path.write_text(f"{title}, code {trim.binary(code)}\n"
                    f".include {os.environ['SIGNOFF_HEADER']}\n"
                    f".temp {os.environ['SIGNOFF_TEMP']}\n"
                    f".param vdd = {os.environ['SIGNOFF_VDD']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n" + rest)
    return path


def decision_results(stdout):
    """The decision (0 or 1) and off current of one run of the decision deck."""
    found = {}
    for name, value in RESULT_LINE.findall(stdout):
        if name in found:
            raise RawFileError(f"{name} printed twice")
        found[name] = float(value)
    for name in ("decision", "off_current_ua"):
        if name not in found:
            raise RawFileError(f"no {name} line in the decision run")
    if found["decision"] not in (0.0, 1.0):
        raise RawFileError(f"decision = {found['decision']} is neither 0 nor 1")
    return int(found["decision"]), found["off_current_ua"]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    temp = int(temp) if temp.is_integer() else temp
    tone_dbm = float(os.environ.get("SIGNOFF_TONE", TONE_DBM))
    off_currents = []

    with trim.session(folder, temp, vdd) as spice:
        def decide(code):
            tone = tap_tone(spice, code, vdd, tone_dbm)
            deck = decision_deck(folder, code, tone)
            decision, off_current = decision_results(trim.ngspice(deck))
            off_currents.append(off_current)
            print(f"# code {trim.binary(code)}: output {tone['outp'][1] * 1e3:.3f} mV, "
                  f"pad {tone['inp'][1] * 1e3:.3f} mV peak a side, decision {decision}")
            return decision

        code, made = search_path(decide)
        spice.run(["alterparam detector_en = 0"])
        gain = trim.code_gain(spice, folder, temp, vdd, code)

    print(f"# {tone_dbm:g} dBm tone: {trim.binary(code)} found, S21 {gain:.3f} dB")
    figure("tone_dbm", tone_dbm)
    figure("selftrim_code", code)
    figure("selftrim_s21_db", gain)
    figure("selftrim_error_db", gain - trim.TARGET_DB)
    figure("off_current_ua", max(off_currents))


if __name__ == "__main__":
    try:
        main()
    except (RawFileError, ValueError, KeyError) as e:
        print(f"orcette.decisions: {e}", file=sys.stderr)
        sys.exit(1)
