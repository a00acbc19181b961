# ----------------------------------------------------------------------------
# test_worst.py   worst of a set of named figures
# ----------------------------------------------------------------------------

import itertools
import math

import numpy as np
import pytest

from orcette.worst import worst

PHASE_MARGIN = {"00000b": 52.0, "10000b": 47.5, "11111b": 61.0}
SETTLING = {"00000b": 4.1, "10000b": 3.2, "11111b": 7.9}


def orders(figures):
    return [dict(p) for p in itertools.permutations(figures.items())]


@pytest.mark.parametrize("figures", orders(PHASE_MARGIN))
def test_smallest_is_worst_in_any_order(figures):
    assert worst(figures, "smallest") == (47.5, "10000b")


@pytest.mark.parametrize("figures", orders(SETTLING))
def test_largest_is_worst_in_any_order(figures):
    assert worst(figures, "largest") == (7.9, "11111b")


def test_numpy_values_are_taken():
    assert worst({"a": np.float64(2.0), "b": np.float64(1.0)},
                 "smallest") == (1.0, "b")


def test_an_empty_set_fails():
    with pytest.raises(ValueError, match="no figures"):
        worst({}, "smallest")


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "47",
                                 True, np.nan])
def test_a_value_that_is_not_a_finite_number_fails(bad):
    with pytest.raises(ValueError, match="figure '11111b'"):
        worst({"00000b": 52.0, "11111b": bad}, "smallest")


def test_an_unknown_sense_fails():
    with pytest.raises(ValueError, match="sense"):
        worst(PHASE_MARGIN, "min")
