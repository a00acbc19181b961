# ----------------------------------------------------------------------------
# worst.py   worst of a set of named figures
# ----------------------------------------------------------------------------
"""The worst of a set of named figures, such as the phase margin at each
trim code (smallest is worst) or the settling time at each code (largest
is worst)."""

import math
from numbers import Real

SENSES = ("smallest", "largest")


def worst(figures, sense: str) -> tuple[float, str]:
    """The worst value of figures (a mapping of name to value) and its
    name; sense says which is worst, "smallest" or "largest". Of equal
    values the first named is taken."""
    if sense not in SENSES:
        raise ValueError(f"sense must be 'smallest' or 'largest', "
                         f"not {sense!r}")
    if not figures:
        raise ValueError("no figures to pick the worst of")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, Real) \
                or not math.isfinite(value):
            raise ValueError(f"figure '{name}' is {value!r}, not a finite "
                             f"number")
    pick = min if sense == "smallest" else max
    name = pick(figures, key=lambda n: figures[n])
    return float(figures[name]), name
