# ----------------------------------------------------------------------------
# test_decisions.py   self-trim search path and decision runs
# ----------------------------------------------------------------------------

import math
import re

import pytest

from orcette import decisions, trim
from orcette.rawfile import RawFileError


def comparator(answer):
    """Decisions of an ideal comparator whose balance lies between answer
    and answer + 1: a trial above the answer reads as gain too high."""
    return lambda trial: int(trial > answer)


@pytest.mark.parametrize("answer", range(trim.LAST_CODE + 1))
def test_search_reaches_every_code(answer):
    code, made = decisions.search_path(comparator(answer))
    assert code == answer
    assert len(made) == trim.BITS
    assert made[0][0] == trim.UNTRIMMED


def test_search_tries_each_bit_from_the_top():
    code, made = decisions.search_path(comparator(0b01101))
    assert [trial for trial, _ in made] == [0b10000, 0b01000, 0b01100, 0b01110, 0b01101]
    assert [decision for _, decision in made] == [1, 0, 0, 1, 0]


@pytest.mark.parametrize("answer, end", [(0b01101, trim.LAST_CODE), (0b10100, 0)])
def test_inverted_decisions_run_to_an_end(answer, end):
    code, _ = decisions.search_path(lambda trial: 1 - comparator(answer)(trial))
    assert code == end


def test_search_refuses_a_decision_that_is_not_a_bit():
    with pytest.raises(ValueError):
        decisions.search_path(lambda trial: 0.5)


def test_tone_scale_gives_the_tran_bench_level():
    # Open-circuit differential EMF of a 100 ohm source that delivers -40 dBm
    emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (-40 / 10))
    assert 2 * decisions.tone_scale(-40) == pytest.approx(emf, rel=1e-9)
    assert decisions.tone_scale(decisions.PORT_DBM) == pytest.approx(1.0)
    assert decisions.tone_scale(-30) / decisions.tone_scale(-40) == pytest.approx(10 ** 0.5)


def test_decision_results_read_both_lines():
    assert decisions.decision_results("x\ndecision = 1\noff_current_ua = 0.031\n") == (1, 0.031)
    assert decisions.decision_results("off_current_ua = 0.2\ndecision = 0\n") == (0, 0.2)


@pytest.mark.parametrize("stdout", [
    "off_current_ua = 0.1\n",
    "decision = 1\n",
    "decision = 1\ndecision = 0\noff_current_ua = 0.1\n",
    "decision = 0.5\noff_current_ua = 0.1\n",
    "decision = 1 \noff_current_ua = 0.1\n",
    "",
])
def test_decision_results_fail_on_a_missing_or_garbled_line(stdout):
    with pytest.raises(RawFileError):
        decisions.decision_results(stdout)


def test_node_values_skip_words():
    values = decisions.node_values("dc_inp = 4.500000e-01\nnote = yes\nre_outp = -1.5e-02\n")
    assert values == {"dc_inp": 0.45, "re_outp": -0.015}


def references_levels(code, vdd):
    """The levels that bench/references.sp's own expressions give the trim
    pins and en at a code with detector_en = 1."""
    text = (trim.ROOT / "bench" / "references.sp").read_text()
    names = {"vdd": vdd, "code": code, "detector_en": 1, "floor": math.floor}
    levels = {}
    for source, expression in re.findall(r"^(vtrim\d|ven)\s+\S+\s+0\s+\{(.+)\}$", text, re.M):
        levels[source] = eval(expression, {"__builtins__": {}}, names)
    return levels


@pytest.mark.parametrize("code", range(trim.LAST_CODE + 1))
def test_pin_commands_follow_the_references_bench(code):
    commands = decisions.pin_commands(code, 1.62)
    found = {source: float(level)
             for source, level in (re.fullmatch(r"alter (\w+) dc = (\S+)", c).groups() for c in commands)}
    assert found == pytest.approx(references_levels(code, 1.62), abs=1e-12)
    assert len(found) == trim.BITS + 1
