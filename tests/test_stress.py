# ----------------------------------------------------------------------------
# test_stress.py   stage-3 terminal peaks on known waveforms
# ----------------------------------------------------------------------------

import dataclasses
import re
import shutil

import numpy as np
import pytest

from ngspice_run import run_deck
from orcette import post
from orcette.post import F0, peak_voltage, stress
from orcette.rawfile import RawFileError, find_vector

STOP = 80e-9
RAMP = 1e5


@pytest.fixture(scope="module")
def tone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stress")
    run_deck("stress_tone.sp", folder)
    return folder


def printed_figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^([a-z0-9_]+) = (\S+)$", text, re.M)}


def last_window_peak(wave):
    """Peak of |wave| over the last 40 periods of the deck, on a fine grid."""
    t = np.linspace(STOP - 40 / F0, STOP, 400001)
    w = 2 * np.pi * F0 * t
    return float(np.max(np.abs(wave(t, w))))


# ----------------------------------------------------------------------------
# Peak of a difference
# ----------------------------------------------------------------------------

def test_peak_of_a_sine_over_an_offset():
    t = np.arange(0, 20e-9, 1e-12)
    a = 1.85 + 0.1 * np.sin(2 * np.pi * F0 * t)
    b = np.full_like(t, 0.05)
    assert peak_voltage(t, a, b, 10e-9, 20e-9) == pytest.approx(1.90, abs=1e-5)


def test_peak_takes_the_magnitude_in_either_order():
    t = np.arange(0, 20e-9, 1e-12)
    a = np.full_like(t, 0.3)
    b = 1.5 + 0.2 * np.sin(2 * np.pi * F0 * t)
    assert peak_voltage(t, a, b, 10e-9, 20e-9) == pytest.approx(1.4, abs=1e-5)
    assert peak_voltage(t, b, a, 10e-9, 20e-9) == pytest.approx(1.4, abs=1e-5)


def test_peak_outside_the_window_is_left_out():
    t = np.arange(0, 20e-9, 1e-12)
    a = np.where(t < 5e-9, 2.5, 1.7)
    assert peak_voltage(t, a, np.zeros_like(t), 10e-9, 20e-9) == pytest.approx(1.7)


def test_coarse_samples_fail():
    t = np.arange(0, 20e-9, 1 / (8 * F0))
    with pytest.raises(RawFileError, match="apart"):
        peak_voltage(t, np.sin(2 * np.pi * F0 * t), np.zeros_like(t), 10e-9, 20e-9)


def test_an_empty_window_fails():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(RawFileError, match="no points"):
        peak_voltage(t, t, t, 30e-9, 40e-9)


# ----------------------------------------------------------------------------
# Stress bench figures
# ----------------------------------------------------------------------------

def test_stress_figures_of_known_waveforms(tone, capsys):
    stress(tone)
    figures = printed_figures(capsys.readouterr().out)

    drain_p = lambda t, w: 1.80 - 0.06 * np.sin(w) + RAMP * t
    drain_n = lambda t, w: 1.80 + 0.09 * np.sin(w) + RAMP * t + 0.05 * np.exp(-t / 3e-9)
    gate_p = lambda t, w: 0.70 + 0.25 * np.sin(w)
    source = lambda t, w: 0.02 + 0.03 * np.cos(2 * w)
    body = lambda t, w: -0.01 + 0.005 * np.cos(2 * w + 0.5)

    # The n side has the larger drain swing, the p side the larger gate swing
    assert figures["stage3_vds_peak_v"] == pytest.approx(
        last_window_peak(lambda t, w: drain_n(t, w) - source(t, w)), abs=2e-4)
    assert figures["stage3_vdb_peak_v"] == pytest.approx(
        last_window_peak(lambda t, w: drain_n(t, w) - body(t, w)), abs=2e-4)
    assert figures["stage3_vgs_peak_v"] == pytest.approx(
        last_window_peak(lambda t, w: gate_p(t, w) - source(t, w)), abs=2e-4)
    assert figures["stage3_vgd_peak_v"] == pytest.approx(
        last_window_peak(lambda t, w: gate_p(t, w) - drain_p(t, w)), abs=2e-4)
    assert figures["stage3_vsb_peak_v"] == pytest.approx(
        last_window_peak(lambda t, w: source(t, w) - body(t, w)), abs=2e-4)
    assert figures["stage3_vgb_peak_v"] == pytest.approx(
        last_window_peak(lambda t, w: gate_p(t, w) - body(t, w)), abs=2e-4)

    # Both drains creep up 1e5 V/s, over 100 periods 4.1 mV
    assert figures["stage3_vds_drift_mv"] == pytest.approx(
        1e3 * RAMP * 100 / F0, abs=0.2)
    # The decaying start of the n drain sets the whole-run peak
    t = np.linspace(0, STOP, 2000001)
    onset = np.max(drain_n(t, 2 * np.pi * F0 * t) - source(t, 2 * np.pi * F0 * t))
    assert figures["stage3_vds_onset_v"] == pytest.approx(onset, abs=5e-4)
    assert figures["stage3_vds_onset_v"] > figures["stage3_vds_peak_v"] + 0.03
    # A differential output of 0.15 V from a 0.1 V EMF is 3 times, 9.54 dB
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3), abs=0.01)
    assert figures["vdd3_v"] == pytest.approx(1.79, abs=1e-4)


def test_stress_without_the_source_net_fails(tone, tmp_path):
    shutil.copy(tone / "stress_without_t3.raw", tmp_path / "stress.raw")
    with pytest.raises(RawFileError, match=r"v\(xdut.t3\)"):
        stress(tmp_path)


def test_stress_without_its_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="stress.raw"):
        stress(tmp_path)


def test_a_run_too_short_for_both_windows_fails(tone, monkeypatch):
    plot = post.only_plot(tone / "stress.raw")
    keep = find_vector(plot, "time") <= 50e-9
    cut = dataclasses.replace(plot, vectors=tuple(v[keep] for v in plot.vectors))
    monkeypatch.setattr(post, "only_plot", lambda path: cut)
    with pytest.raises(RawFileError, match="ends at"):
        post.stress(tone)
