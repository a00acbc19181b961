# ----------------------------------------------------------------------------
# test_trim.py   successive-approximation trim search and its session
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from orcette import trim
from orcette.rawfile import RawFileError


def linear(code):
    return 14.0 + 0.35 * code


def dac(code):
    """Gain of a stage chain at the 1.8th power of a current (32 + code)."""
    return 10.0 + 1.8 * 20 * math.log10((32 + code) / 32)


@pytest.mark.parametrize("curve", [linear, dac])
def test_search_finds_the_nearest_code_of_a_full_sweep(curve):
    gains = {code: curve(code) for code in range(trim.LAST_CODE + 1)}
    low, high = gains[0], gains[trim.LAST_CODE]
    for target in np.linspace(low - 1, high + 1, 301):
        code, tried = trim.successive_approximation(curve, target)
        assert code == trim.nearest_code(gains, target), target
        assert len(tried) <= trim.BITS + 1
        assert trim.UNTRIMMED in tried


def test_search_tries_each_bit_from_the_top():
    seen = []

    def measure(code):
        seen.append(code)
        return linear(code)

    # 16.6 dB lies between codes 7 (16.45) and 8 (16.80)
    code, _ = trim.successive_approximation(measure, 16.6)
    assert seen == [16, 8, 4, 6, 7]
    assert code == 7


def test_search_takes_the_nearer_of_the_last_two_codes():
    # 16.70 dB is nearer code 8 (16.80) than code 7 (16.45)
    code, tried = trim.successive_approximation(linear, 16.70)
    assert code == 8 and {7, 8} <= set(tried)


def test_search_stops_at_both_ends():
    assert trim.successive_approximation(linear, 0.0)[0] == 0
    assert trim.successive_approximation(linear, 99.0)[0] == trim.LAST_CODE


def test_search_takes_the_lower_code_on_a_tie():
    # 16.625 dB is 0.175 dB from both 16.45 (code 7) and 16.80 (code 8)
    assert trim.successive_approximation(linear, 16.625)[0] == 7


def test_search_with_fewer_bits():
    code, tried = trim.successive_approximation(linear, 16.6, bits=4)
    assert code == 7 and max(tried) <= 15 and 8 in tried


def test_search_refuses_a_gain_that_falls_with_the_code():
    # Past midscale the gain falls, so codes 16 and 24 are both kept
    def broken(code):
        return linear(code) if code < 16 else 16.0 - 0.1 * (code - 16)

    with pytest.raises(ValueError, match="falls"):
        trim.successive_approximation(broken, 16.6)


def test_binary_names_every_bit():
    assert trim.binary(4) == "00100b"
    assert trim.binary(trim.UNTRIMMED) == "10000b"
    assert trim.binary(trim.LAST_CODE) == "11111b"


DECK = """* session test
.param code = 2
v1 a 0 {code}
r1 a 0 1k
.end
"""


def test_session_runs_commands_in_one_process(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK)
    with trim.Session(deck) as spice:
        first = spice.run(["set num_threads=1", "op", "print v(a)"])
        second = spice.run(["alterparam code = 5", "reset", "op", "print v(a)"])
    assert "v(a) = 2.000000e+00" in first
    assert "v(a) = 5.000000e+00" in second
    assert "v(a) = 5.000000e+00" in deck.with_suffix(".log").read_text()


def test_session_error_voids_the_run(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK)
    with trim.Session(deck) as spice:
        with pytest.raises(RawFileError):
            spice.run(["alterparam no_such_parameter = 3", "reset", "op"])


def test_session_on_a_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 {no_such_parameter}\nr1 a 0 1k\n.end\n")
    with pytest.raises(RawFileError):
        with trim.Session(deck) as spice:
            spice.run(["op", "print v(a)"])
