# ----------------------------------------------------------------------------
# test_post.py   bench measures on signals with known answers
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from orcette.post import (loop_margins, mean_over, off_harmonic_swing, ripple_peak,
                          settling, tone_amplitude)
from orcette.rawfile import Plot, RawFileError
from orcette.trim import nearest_code, spread_db

ROOT = Path(__file__).resolve().parent.parent
F0 = 2.44e9


# ----------------------------------------------------------------------------
# Tone and mean
# ----------------------------------------------------------------------------

def test_tone_amplitude_of_a_sine_with_a_harmonic_and_an_offset():
    t = np.linspace(0, 30e-9, 30001)
    v = 0.7 + 0.012 * np.sin(2 * np.pi * F0 * t + 0.3) \
        + 0.005 * np.sin(2 * np.pi * 2 * F0 * t)
    assert tone_amplitude(t, v, 10e-9, 10e-9 + 40 / F0) == \
        pytest.approx(0.012, rel=1e-3)


def test_off_harmonic_swing_leaves_out_the_tone_and_keeps_a_ring():
    t = np.linspace(0, 30e-9, 60001)
    tone = 1.8 + 0.02 * np.sin(2 * np.pi * F0 * t) \
        + 0.008 * np.cos(2 * np.pi * 2 * F0 * t + 1.0)
    ring = 1e-3 * np.sin(2 * np.pi * 3.3e9 * t)
    start, stop = 30e-9 - 40 / F0, 30e-9
    assert off_harmonic_swing(t, tone, start, stop) < 1e-6
    assert off_harmonic_swing(t, tone + ring, start, stop) == \
        pytest.approx(2e-3, rel=0.05)


def test_mean_over_a_ramp_is_its_midpoint():
    t = np.linspace(0, 1, 1001)
    assert mean_over(t, 3 * t, 0.2, 0.6) == pytest.approx(1.2, rel=1e-9)


# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------

def ripple_plot(names, vectors):
    return Plot(path="ripple.raw", title="ripple", name="AC Analysis",
                flags=("complex",), names=tuple(names), kinds=("frequency",) +
                ("voltage",) * (len(names) - 1), vectors=tuple(vectors))


def resonance(f, f0, q):
    s = 1j * f / f0
    return 1 / (1 + s / q + s ** 2)


def test_ripple_peak_of_a_resonance_matches_the_closed_form():
    f = np.linspace(0.1e9, 20e9, 200001)
    q = 2.0
    plot = ripple_plot(("frequency", "ripple_cm"), (f + 0j, resonance(f, 4.7e9, q)))
    gain, f_peak = ripple_peak(plot)
    assert gain == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2))),
                                 abs=1e-4)
    assert f_peak == pytest.approx(4.7e9 * math.sqrt(1 - 1 / (2 * q ** 2)), rel=1e-4)


def test_ripple_peak_below_one_stays_negative():
    f = np.geomspace(0.1e9, 20e9, 461)
    plot = ripple_plot(("frequency", "ripple_cm"), (f + 0j, 0.1 * resonance(f, 1.7e9, 3)))
    gain, f_peak = ripple_peak(plot)
    assert gain == pytest.approx(-20 + 20 * math.log10(3 / math.sqrt(1 - 1 / 36)), abs=0.05)
    assert f_peak == pytest.approx(1.7e9 * math.sqrt(1 - 1 / 18), rel=0.02)


def test_ripple_without_its_vector_fails():
    f = np.geomspace(0.1e9, 20e9, 461)
    plot = ripple_plot(("frequency", "v(outp)"), (f + 0j, resonance(f, 4.7e9, 2)))
    with pytest.raises(RawFileError, match="ripple_cm"):
        ripple_peak(plot)


# ----------------------------------------------------------------------------
# Loop margins
# ----------------------------------------------------------------------------

def three_poles(f, a0, poles):
    s = 2j * np.pi * f
    t = np.full_like(s, a0)
    for p in poles:
        t = t / (1 + s / (2 * np.pi * p))
    return t


def test_margins_of_three_poles_match_the_closed_form():
    f = np.logspace(3, 10, 2801)
    a0, poles = 100.0, (1e5, 3e7, 1e8)
    pm, gm, fc = loop_margins(f, three_poles(f, a0, poles), "case")

    # Crossover where |T| = 1, phase margin 180 less the three lags
    x = np.logspace(5, 9, 200001)
    mag = abs(three_poles(x, a0, poles))
    want_fc = x[np.argmin(abs(mag - 1))]
    want_pm = 180 - sum(math.degrees(math.atan(want_fc / p)) for p in poles)
    # Gain margin where the lags add to 180 deg
    lag = sum(np.degrees(np.arctan(x / p)) for p in poles)
    f180 = x[np.argmin(abs(lag - 180))]
    want_gm = -20 * math.log10(abs(three_poles(np.array([f180]), a0, poles))[0])
    assert fc == pytest.approx(want_fc, rel=2e-3)
    assert pm == pytest.approx(want_pm, abs=0.05)
    assert gm == pytest.approx(want_gm, abs=0.05)


def test_a_loop_below_one_at_dc_fails():
    f = np.logspace(3, 10, 201)
    with pytest.raises(RawFileError, match="below one"):
        loop_margins(f, three_poles(f, 0.5, (1e5, 1e7, 1e8)), "case")


def test_a_sweep_that_never_reaches_180_deg_fails():
    f = np.logspace(3, 10, 201)
    with pytest.raises(RawFileError, match="gain margin"):
        loop_margins(f, three_poles(f, 100, (1e5,)), "case")


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_case(final):
    t = np.linspace(0, 20e-6, 20001)
    vdd = np.minimum(1.8, 1.8 * t / 1e-6)
    vrep = np.full_like(t, 0.78)
    vreg = final * (1 - np.exp(-np.maximum(t - 1e-6, 0) / 0.5e-6))
    return t, vdd, vreg, vrep


def test_settling_time_of_an_exponential():
    t, vdd, vreg, vrep = startup_case(0.78)
    settle, error = settling(t, vdd, vreg, vrep, "case")
    # VDD is at 90 % at 0.9 us, VREG within 1 % after 1 us + 0.5 us ln 100
    assert settle == pytest.approx(0.1e-6 + 0.5e-6 * math.log(100), rel=2e-3)
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("final", [0.0, 1.8, 0.76])
def test_a_rail_settled_at_a_wrong_voltage_fails(final):
    t, vdd, vreg, vrep = startup_case(final)
    with pytest.raises(RawFileError, match="not within 1 %"):
        settling(t, vdd, vreg, vrep, "case")


def test_the_rail_error_keeps_its_sign():
    t, vdd, vreg, vrep = startup_case(0.78 - 2e-3)
    _, error = settling(t, vdd, vreg, vrep, "case")
    assert error == pytest.approx(-2e-3, rel=1e-6)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gains, want", [
    ({0: 17.0, 7: 18.8, 8: 19.3, 15: 21.0}, 7),
    ({0: 21.0, 7: 19.3, 8: 18.8, 15: 17.0}, 8),
    ({3: 18.8, 4: 19.2}, 3),
    ({4: 19.2, 3: 18.8}, 3),
])
def test_nearest_code_in_both_orders_and_on_a_tie(gains, want):
    assert nearest_code(gains, 19.0) == want


@pytest.mark.parametrize("gains", [[19.2, 17.9, 20.1], [20.1, 17.9, 19.2]])
def test_spread_is_twice_the_largest_distance(gains):
    assert spread_db(gains, 19.0) == pytest.approx(2 * 1.1, abs=1e-12)


def test_spread_of_nothing_fails():
    with pytest.raises(ValueError):
        spread_db([], 19.0)


# ----------------------------------------------------------------------------
# Loop bench top level
# ----------------------------------------------------------------------------

def instances(text):
    lines = [re.sub(r"\s+", " ", line.split("$")[0]).strip()
             for line in text.splitlines() if re.match(r"^[xr]\w+\s", line)]
    return {line.split()[0]: line.split()[1:] for line in lines}


def test_loop_bench_repeats_the_top_level():
    top = (ROOT / "circuit" / "orcette.sp").read_text()
    bench = (ROOT / "bench" / "loop.sp").read_text()
    top_lines = instances(top.split(".subckt orcette ")[1].split(".ends")[0])
    bench_lines = instances(bench)
    for name, fields in top_lines.items():
        die = {"vss": "pin_vss", "vss3": "pin_vss3", "vdd": "pin_vdd",
               "inp": "pin_inp", "inn": "pin_inn"}
        fields = [die.get(f, f) for f in fields]
        if name == "xreg":
            fields[4] = "sense"
        if name == "xdac":
            fields[-2] = "dac_in"
        assert bench_lines.get(name) == fields, name
