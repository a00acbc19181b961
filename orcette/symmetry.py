# ----------------------------------------------------------------------------
# symmetry.py   p/n balance of the core's extracted wiring capacitance
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.symmetry [NETLIST]` in a signoff command
bench; NETLIST defaults to $SIGNOFF_NETLIST. Each signal net's wiring
capacitance is the sum of the C lines of orcette_core that touch it.
Device and MIM capacitance is left out, since it comes from the schematic
and is equal on both sides by construction."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import post, sections
from .rawfile import RawFileError

PAIRS = (("in1p", "in1n"), ("xs1_gp", "xs1_gn"), ("s1p", "s1n"),
         ("d1p", "d1n"), ("d2p", "d2n"), ("outp", "outn"))

# A pair is balanced within 5 % of its larger net or within 1 fF
SHARE = 0.05
FLOOR_FF = 1.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


def farads(word, where):
    """A SPICE capacitance such as 7.8e-14, 2f or 0.5pF, in farads."""
    found = VALUE.match(word.lower())
    if not found:
        raise RawFileError(f"{where}: cannot read the capacitance '{word}'")
    number = float(found.group(1)) * SCALE.get(found.group(2), 1.0)
    if number < 0:
        raise RawFileError(f"{where}: negative capacitance '{word}'")
    return number


def wiring_ff(text, where):
    """Each net's total capacitance in the C lines of orcette_core, in fF."""
    _, elements = sections.subcircuit(text, "orcette_core", where)
    totals = defaultdict(float)
    for e in elements:
        if e.name[0].lower() != "c":
            continue
        words = e.line.split()
        if len(words) != 4:
            raise RawFileError(f"{where}: cannot read the capacitor line '{e.line}'")
        value = 1e15 * farads(words[3], f"{where}: {e.name}")
        for net in set(e.nets):
            totals[net] += value
    return dict(totals)


class Pair:
    def __init__(self, p, n, totals, where):
        missing = [net for net in (p, n) if net not in totals]
        if missing:
            raise RawFileError(f"{where}: no wiring capacitance on {', '.join(missing)}")
        self.p, self.n = p, n
        self.cp, self.cn = totals[p], totals[n]
        self.larger = max(self.cp, self.cn)
        self.difference = self.cp - self.cn
        self.pct = 100 * abs(self.difference) / self.larger if self.larger else 0.0
        self.ratio = abs(self.difference) / max(FLOOR_FF, SHARE * self.larger)


def balance(totals, where):
    return [Pair(p, n, totals, where) for p, n in PAIRS]


def worst(pairs):
    """worst_ff, worst_pct and worst_ratio, each the largest over the pairs."""
    return {"worst_ff": max(abs(pair.difference) for pair in pairs),
            "worst_pct": max(pair.pct for pair in pairs),
            "worst_ratio": max(pair.ratio for pair in pairs)}


def main(argv):
    try:
        path = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_NETLIST"])
        pairs = balance(wiring_ff(path.read_text(), str(path)), str(path))
        for pair in pairs:
            print(f"# {pair.p}/{pair.n}: Cp {pair.cp:.2f} fF, Cn {pair.cn:.2f} fF, "
                  f"difference {pair.difference:+.2f} fF, {pair.pct:.2f} % of the larger")
        for name, value in worst(pairs).items():
            post.figure(name, value)
    except (RawFileError, KeyError, OSError) as e:
        print(f"orcette.symmetry: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
