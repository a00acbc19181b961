# ----------------------------------------------------------------------------
# test_overload.py   overload post on known waveforms and netlists
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from orcette import netlist, post
from orcette.netlist import NetlistError
from orcette.post import (F0, overload, recovery_time, windowed_gains,
                          worst_terminal_pair)
from orcette.rawfile import RawFileError

CASES = Path(__file__).resolve().parent / "cases"
STEP = 5e-12
STOP = 300e-9
ONSET, RAMP, HOLD = 40e-9, 5e-9, 60e-9
REMOVED = ONSET + 2 * RAMP + HOLD
PROBE, STRONG = 0.01, 1.0
GAIN, GAIN_STRONG = 6.0, 3.0
DEFICIT_DB, TAU = 3.0, 40e-9
PW2ND = "@d.xpkg.xdn.dsky130_fd_pr__diode_pw2nd_05v5"
PD2NW = "@d.xpkg.xdp.dsky130_fd_pr__diode_pd2nw_05v5"
TIME = np.arange(0, STOP + STEP / 2, STEP)


# ----------------------------------------------------------------------------
# Known waveforms
# ----------------------------------------------------------------------------

def envelope(t):
    return np.interp(t, [0, 1e-9, ONSET, ONSET + RAMP, ONSET + RAMP + HOLD, REMOVED, STOP],
                     [0, PROBE, PROBE, STRONG, STRONG, PROBE, PROBE])


def gain(t):
    """6 times before, 3 times under the strong tone, then back with a
    3 dB deficit that decays with 40 ns."""
    after = GAIN * 10 ** (-DEFICIT_DB * np.exp(-(t - REMOVED) / TAU) / 20)
    return np.where(t < ONSET, GAIN, np.where(t < REMOVED, GAIN_STRONG, after))


def waves(t):
    w = 2 * np.pi * F0 * t
    strong = envelope(t) > 0.5
    vs = envelope(t) * np.sin(w)
    return {
        "v(env)": envelope(t),
        "v(srcp)": vs / 2, "v(srcn)": -vs / 2,
        # Output common mode drifts 20 mV over the run
        "v(outp)": 1.7 + 7e4 * t + gain(t) * vs / 4,
        "v(outn)": 1.7 + 7e4 * t - gain(t) * vs / 4,
        "v(a)": 1.0 + np.where(strong, 0.9, 0.05) * np.sin(w),
        "v(b)": np.full_like(t, 0.7),
        "v(c)": 0.1 + 0.02 * np.cos(2 * w),
        "v(xdut.inner)": 2.1 + 0.1 * np.sin(w + 1),
        "v(pin_inp)": -0.3 * np.sin(w),
        "v(pin_inn)": 0.2 + 0.2 * np.sin(w),
        # The rail sits at 0.76 V and peaks 0.1 V higher 20 ns after the
        # tone is removed, with a 30 mV ripple at the tone's frequency
        "v(xdut.vreg)": 0.76 + 0.03 * np.sin(w) + 0.1 * np.exp(-((t - REMOVED - 20e-9) / 10e-9) ** 2),
        "v(pin_vss)": np.zeros_like(t),
        "v(pin_vdd)": np.full_like(t, 1.8),
        # Junction current: a 2 mA pulse under the strong tone, on top of
        # a 0.5 mA capacitive current
        f"i({PW2ND}[id])": 0.5e-3 * np.cos(w) + np.where(strong, 2e-3, 0) * np.clip(np.sin(w), 0, None),
        f"{PW2ND}[capcur]": 0.5e-3 * np.cos(w),
        f"i({PD2NW}[id])": 0.3e-3 * np.cos(w) - 1e-12,
        f"{PD2NW}[capcur]": 0.3e-3 * np.cos(w),
    }


def write_raw(path, vectors):
    """A binary raw file of one transient plot over TIME."""
    names = ["time"] + list(vectors)
    table = np.column_stack([TIME] + [vectors[n] for n in vectors])
    head = ["Title: overload test", "Date: none", "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(TIME)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    head += ["Binary:"]
    Path(path).write_bytes(("\n".join(head) + "\n").encode() + table.astype("<f8").tobytes())


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("overload")
    shutil.copy(CASES / "overload_devices.sp", folder / "overload.sp")
    shutil.copy(CASES / "overload_cells.spice", folder / "overload_cells.spice")
    write_raw(folder / "overload.raw", waves(TIME))
    return folder


def printed_figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^([a-z0-9_]+) = (\S+)$", text, re.M)}


def fine_peak(difference):
    t = np.linspace(0, STOP, 3000001)
    return float(np.max(np.abs(difference(t))))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_devices_are_flattened_with_their_nets(run):
    devices = {d.name: d for d in netlist.devices_of(run / "overload.sp")}
    assert sorted(devices) == ["xdut.xc1", "xdut.xm1", "xdut.xm2", "xdut.xm3",
                               "xdut.xm4", "xpkg.xdn", "xpkg.xdp"]
    assert devices["xdut.xm1"].nodes == ("a", "b", "c", "0")
    assert devices["xdut.xm3"].nodes == ("xdut.inner", "b", "c", "0")
    assert devices["xdut.xm3"].model == "sky130_fd_pr__pfet_01v8"
    assert devices["xpkg.xdn"].nodes == ("pin_vss", "pin_inp")


def test_an_unclosed_subcircuit_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.subckt a x\nr1 x 0 1\nxa 1 a\n")
    with pytest.raises(NetlistError, match="never closed"):
        netlist.devices_of(tmp_path / "deck.sp")


def test_a_wrong_node_count_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.subckt a x y\n.ends\nxa 1 a\n")
    with pytest.raises(NetlistError, match="1 nodes on a"):
        netlist.devices_of(tmp_path / "deck.sp")


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        netlist.devices_of(tmp_path / "overload.sp")


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def test_worst_pair_is_found_in_either_order():
    low = {"ds": 1.2, "gs": 0.8}
    high = {"ds": 1.1, "gd": 2.0}
    assert worst_terminal_pair({"m1": low, "m2": high}) == ("m2", "gd", 2.0)
    assert worst_terminal_pair({"m2": high, "m1": low}) == ("m2", "gd", 2.0)


def test_recovery_of_an_exponential_deficit():
    removed = 100e-9
    centres = removed + np.arange(1, 2000) * 0.2e-9
    gains = 16 - 3 * np.exp(-(centres - removed) / 50e-9)
    # 3 exp(-x / 50 ns) = 0.5 at x = 50 ns ln 6
    assert recovery_time(centres, gains, 16, removed, 0.5) == pytest.approx(
        50e-9 * np.log(6), abs=0.3e-9)


def test_a_late_excursion_sets_the_recovery():
    centres = np.arange(1, 11) * 1e-9
    gains = np.array([10, 15.8, 16, 16, 16, 15.2, 16, 16, 16, 16.1])
    assert recovery_time(centres, gains, 16, 0, 0.5) == pytest.approx(7e-9)


def test_a_gain_never_back_fails():
    with pytest.raises(ValueError, match="not back within"):
        recovery_time([1e-9, 2e-9], [14, 15], 16, 0, 0.5)


@pytest.mark.parametrize("centres, gains", [([], []), ([1e-9], [16, 16]),
                                            ([1e-9, 2e-9], [16, np.nan]),
                                            ([2e-9, 1e-9], [16, 16])])
def test_garbled_gains_fail(centres, gains):
    with pytest.raises(ValueError):
        recovery_time(centres, gains, 16, 0, 0.5)


def test_windowed_gain_of_a_known_tone():
    t = np.arange(0, 60e-9, STEP)
    vs = 0.01 * np.sin(2 * np.pi * F0 * t)
    # A 30 mV drift of the output does not leak into the tone
    vout = 3.3 * vs / 2 + 1e6 * t
    centres, gains = windowed_gains(t, vout, vs, 10e-9, 60e-9, 20)
    assert np.allclose(gains, 20 * np.log10(3.3), atol=0.01)
    assert centres[0] == pytest.approx(10e-9 + 10 / F0)


# ----------------------------------------------------------------------------
# Whole post
# ----------------------------------------------------------------------------

def test_overload_figures_of_known_waveforms(run, capsys):
    overload(run)
    out = capsys.readouterr().out
    figures = printed_figures(out)
    a = lambda t: 1.0 + np.where(envelope(t) > 0.5, 0.9, 0.05) * np.sin(2 * np.pi * F0 * t)
    c = lambda t: 0.1 + 0.02 * np.cos(4 * np.pi * F0 * t)
    inner = lambda t: 2.1 + 0.1 * np.sin(2 * np.pi * F0 * t + 1)

    assert figures["devices_1v8"] == 3
    assert figures["peak_vds_v"] == pytest.approx(
        fine_peak(lambda t: inner(t) - c(t)), abs=2e-3)
    # xm2 has its source on a, which swings to 1.9 V
    assert figures["peak_vgs_v"] == pytest.approx(fine_peak(lambda t: 0.7 - a(t)), abs=2e-3)
    assert figures["peak_vdb_v"] == pytest.approx(2.2, abs=2e-3)
    # Only the pfet's drain at 2.2 V passes the rating
    assert figures["peak_1v8_v"] == pytest.approx(2.2, abs=2e-3)
    assert figures["devices_over_rating"] == 1
    assert re.search(r"^# worst 1.8 V device: xdut.xm3 \(sky130_fd_pr__pfet_01v8\), "
                     r"Vdb 2.200 V", out, re.M)
    # The thick-oxide gate sits on the pfet's drain, 2.2 V over the body
    assert figures["peak_thick_oxide_v"] == pytest.approx(fine_peak(inner), abs=2e-3)
    assert figures["esd_pw2nd_peak_ma"] == pytest.approx(2.0, abs=0.01)
    assert figures["esd_pd2nw_peak_ma"] == pytest.approx(0.0, abs=1e-6)
    assert figures["input_below_vss_v"] == pytest.approx(0.3, abs=1e-3)
    # inp goes lowest, inn highest
    assert figures["input_above_vdd_v"] == pytest.approx(0.4 - 1.8, abs=1e-3)
    # One period's mean of the Gaussian bump, 0.41 ns wide, is within 0.1 %
    assert figures["rail_overshoot_mv"] == pytest.approx(100, abs=0.5)
    assert figures["probe_dbm"] == pytest.approx(10 * np.log10(PROBE ** 2 / 800 / 1e-3))
    assert figures["gain_before_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert figures["gain_strong_db"] == pytest.approx(20 * np.log10(GAIN_STRONG), abs=0.01)
    # The gain comes back from below, 0.03 dB short at the end
    assert figures["gain_after_peak_db"] == pytest.approx(
        20 * np.log10(GAIN) - DEFICIT_DB * np.exp(-(STOP - REMOVED) / TAU), abs=0.01)
    # 3 dB exp(-x / 40 ns) is 0.5 dB at x = 40 ns ln 6 = 71.7 ns
    assert figures["recovery_ns"] == pytest.approx(1e9 * TAU * np.log(6), abs=1.0)


def test_a_net_left_unsaved_fails(run, tmp_path):
    for name in ("overload.sp", "overload_cells.spice"):
        shutil.copy(run / name, tmp_path / name)
    vectors = waves(TIME)
    del vectors["v(xdut.inner)"]
    write_raw(tmp_path / "overload.raw", vectors)
    with pytest.raises(RawFileError, match=r"not saved: xdut.inner"):
        overload(tmp_path)


def test_a_device_without_a_rating_fails(run, tmp_path):
    shutil.copy(run / "overload.sp", tmp_path / "overload.sp")
    shutil.copy(run / "overload.raw", tmp_path / "overload.raw")
    cells = (run / "overload_cells.spice").read_text()
    (tmp_path / "overload_cells.spice").write_text(
        cells.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v8_hvt "))
    with pytest.raises(RawFileError, match="no rating known for sky130_fd_pr__pfet_01v8_hvt"):
        overload(tmp_path)


def test_an_overload_without_its_raw_file_fails(run, tmp_path):
    shutil.copy(run / "overload.sp", tmp_path / "overload.sp")
    with pytest.raises(RawFileError, match="overload.raw"):
        overload(tmp_path)


def test_a_cell_left_undefined_fails(run, tmp_path):
    shutil.copy(run / "overload.raw", tmp_path / "overload.raw")
    (tmp_path / "overload.sp").write_text((run / "overload.sp").read_text().replace(
        ".include overload_cells.spice", ""))
    with pytest.raises(RawFileError, match="pads, top not defined"):
        overload(tmp_path)
