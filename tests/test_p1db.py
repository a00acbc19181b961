# ----------------------------------------------------------------------------
# test_p1db.py   input 1 dB compression point of known gain curves
# ----------------------------------------------------------------------------

import math
import random
import re

import numpy as np
import pytest

from ngspice_run import run_deck
from orcette.post import held_steps, input_p1db, p1db

STEPS_DBM = np.arange(-45.0, -14.0, 1.0)


def cubic_gain_db(powers_dbm, p1_dbm):
    """Gain of the fundamental through y = x - a3 x^3, with a3 set so the
    gain has fallen 1 dB from its small-signal value at p1_dbm."""
    share = (1 - 10 ** (-1 / 20)) * 10 ** ((np.asarray(powers_dbm) - p1_dbm) / 10)
    return 20 * np.log10(1 - share)


def tanh_gain_db(amplitudes, knee=0.03):
    """Gain of the fundamental through y = knee tanh(x / knee), for a sine
    of each amplitude, from its Fourier sine coefficient."""
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return np.array([20 * np.log10(2 * np.mean(knee * np.tanh(a * np.sin(theta) / knee)
                                                * np.sin(theta)) / a)
                     for a in amplitudes])


# ----------------------------------------------------------------------------
# Known curves
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("p1", [-35.0, -27.3, -25.0, -18.6])
def test_cubic_limiter_gives_its_1db_point(p1):
    # The cubic's fundamental folds over 9.6 dB above its 1 dB point
    steps = np.arange(-45.0, p1 + 8, 1.0)
    gains = 17.0 + cubic_gain_db(steps, p1)
    # The exact point against the gain at -45 dBm, which is already a
    # little compressed
    low = 1 - (1 - 10 ** (-1 / 20)) * 10 ** ((steps[0] - p1) / 10)
    want = p1 + 10 * math.log10((1 - 10 ** (-1 / 20) * low) / (1 - 10 ** (-1 / 20)))
    assert input_p1db(steps, gains) == pytest.approx(want, abs=0.05)


def test_tanh_limiter_gives_its_1db_point():
    # Amplitude of the 1 dB point, by bisection on a fine curve
    low, high = 0.001, 0.1
    for _ in range(60):
        middle = (low + high) / 2
        if tanh_gain_db([middle])[0] - tanh_gain_db([1e-4])[0] > -1:
            low = middle
        else:
            high = middle
    # Powers of a sine of peak a across 50 ohm
    want = 10 * math.log10(low ** 2 / 2 / 50 / 1e-3)
    amplitudes = np.sqrt(2 * 50 * 1e-3 * 10 ** (STEPS_DBM / 10))
    got = input_p1db(STEPS_DBM, tanh_gain_db(amplitudes))
    assert got == pytest.approx(want, abs=0.05)


def test_two_steps_of_a_straight_line_interpolate_exactly():
    assert input_p1db([-30.0, -20.0], [15.0, 13.0]) == pytest.approx(-25.0, abs=1e-12)


# ----------------------------------------------------------------------------
# Order and the worst crossing
# ----------------------------------------------------------------------------

def test_any_order_of_the_steps_gives_one_answer():
    gains = tanh_gain_db(np.sqrt(2 * 50 * 1e-3 * 10 ** (STEPS_DBM / 10)))
    want = input_p1db(STEPS_DBM, gains)
    assert input_p1db(STEPS_DBM[::-1], gains[::-1]) == want
    order = list(range(len(STEPS_DBM)))
    random.Random(7).shuffle(order)
    assert input_p1db(STEPS_DBM[order], gains[order]) == want


# The gain falls through the 1 dB line between -29 and -28 dBm, rises back
# above it at -27 dBm and falls through it again between -26 and -25 dBm.
WAVY_DBM = [-40.0, -30.0, -29.0, -28.0, -27.0, -26.0, -25.0]
WAVY_DB = [16.0, 15.6, 15.2, 14.8, 15.4, 15.3, 14.6]


@pytest.mark.parametrize("order", [1, -1])
def test_the_lowest_crossing_is_taken_in_either_order(order):
    got = input_p1db(WAVY_DBM[::order], WAVY_DB[::order])
    assert got == pytest.approx(-28.5, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_expansion_before_compression_counts_from_the_lowest_power(order):
    powers = [-40.0, -30.0, -25.0, -20.0]
    gains = [16.0, 16.5, 15.5, 14.0]
    assert input_p1db(powers[::order], gains[::order]) == pytest.approx(-25 + 5 / 3, abs=1e-9)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("powers, gains", [
    ([], []),
    ([-30.0], [16.0]),
    ([-30.0, -20.0], [16.0]),
    ([-30.0, -20.0, -10.0], [16.0, 15.0]),
    ([-30.0, math.nan], [16.0, 14.0]),
    ([-30.0, -20.0], [16.0, math.inf]),
    (["-30", "x"], [16.0, 14.0]),
    ([-30.0, None], [16.0, 14.0]),
    ([[-30.0, -20.0]], [[16.0, 14.0]]),
    ([-30.0, -30.0, -20.0], [16.0, 15.0, 14.0]),
    (None, None),
])
def test_missing_or_garbled_input_fails(powers, gains):
    with pytest.raises(ValueError):
        input_p1db(powers, gains)


def test_a_sweep_that_never_compresses_1db_fails():
    gains = 17.0 + cubic_gain_db(STEPS_DBM, -5.0)
    with pytest.raises(ValueError, match="never 1 dB"):
        input_p1db(STEPS_DBM, gains)


# ----------------------------------------------------------------------------
# Held steps and the bench post
# ----------------------------------------------------------------------------

def test_held_steps_keep_long_nonzero_stretches():
    t = np.arange(0, 100e-9, 1e-9)
    level = np.zeros_like(t)
    level[(t >= 10e-9) & (t < 40e-9)] = 0.2
    level[(t >= 41e-9) & (t < 45e-9)] = 0.3
    level[t >= 50e-9] = 0.4
    steps = held_steps(t, level, 20e-9)
    assert [(round(a * 1e9), round(b * 1e9), v) for a, b, v in steps] == \
        [(10, 39, 0.2), (50, 99, 0.4)]


def test_bench_post_reads_a_cubic_limiter(tmp_path, capsys):
    """The deck steps the tone from -45 to -21 dBm through a cubic limiter
    of gain 7 whose 1 dB point is at -25.4 dBm; against the gain at
    -45 dBm the point is at -25.358 dBm."""
    run_deck("p1db_cubic.sp", tmp_path)
    p1db(tmp_path)
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"^([a-z0-9_]+) = (\S+)$", printed, re.M))
    assert float(figures["small_signal_gain_db"]) == \
        pytest.approx(20 * math.log10(7) + 20 * math.log10(1 - (1 - 10 ** -0.05) * 10 ** -1.96), abs=0.005)
    assert float(figures["ip1db_dbm"]) == pytest.approx(-25.358, abs=0.05)
    assert len(re.findall(r"^# .* dBm in: gain", printed, re.M)) == 10


def test_bench_post_without_its_raw_file_fails(tmp_path):
    with pytest.raises(ValueError, match="p1db.raw"):
        p1db(tmp_path)
