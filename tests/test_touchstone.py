# ----------------------------------------------------------------------------
# test_touchstone.py   Touchstone export of sp raw files
# ----------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from ngspice_run import run_deck
from orcette import trim
from orcette.rawfile import RawFileError
from orcette.touchstone import ORDER, package_notes, spice_number, write

ROOT = Path(__file__).resolve().parent.parent

Z0 = 50.0
STAR = {"inp": 10.0, "inn": 30.0, "outp": 20.0, "outn": 60.0, "rg": 40.0}
RENUMBERED = dict(inp=3, inn=1, outp=4, outn=2)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("touchstone")
    for deck in ("star_sp.sp", "star_sp_renumbered.sp", "unilateral_sp.sp",
                 "rc4_wide_sp.sp", "rc4_band_sp.sp"):
        run_deck(deck, folder)
    return folder


def star_s(rg=STAR["rg"]):
    """S of tests/cases/star4.cir between 50 ohm ports in ORDER:
    S_ij = delta_ij (1 - 2 z0 g_i) + c g_i g_j, with g = 1/(R + z0) for
    each terminal and c = 2 z0 rg / (1 + rg sum g). rg may be complex."""
    g = np.array([1 / (STAR[name] + Z0) for name in ORDER])
    c = 2 * Z0 * rg / (1 + rg * g.sum())
    return np.diag(1 - 2 * Z0 * g) + c * np.outer(g, g)


def rc_s(f):
    """S of tests/cases/rc4.cir at each frequency: star4 with 1 pF across rg."""
    return np.array([star_s(1 / (1 / STAR["rg"] + 2j * np.pi * x * 1e-12)) for x in f])


def written(runs, raws, tmp_path, **ports):
    path = tmp_path / "star.s4p"
    raws = [raws] if isinstance(raws, str) else raws
    write([runs / raw for raw in raws], path, ["corner tt_27C_1v80, trim code 5"], **ports)
    return skrf.Network(path), path.read_text()


def test_star_comes_out_in_port_order(runs, tmp_path):
    net, text = written(runs, "star_sp.raw", tmp_path)
    np.testing.assert_allclose(net.f, [2.40e9, 2.44e9, 2.48e9], rtol=1e-12)
    np.testing.assert_allclose(net.s, np.broadcast_to(star_s(), net.s.shape),
                               rtol=1e-9, atol=1e-12)
    assert "! corner tt_27C_1v80, trim code 5\n" in text
    assert "! ports, 50 ohm single-ended: 1 inp, 2 inn, 3 outp, 4 outn\n" in text


def test_renumbered_bench_gives_the_same_file(runs, tmp_path):
    net, _ = written(runs, "star_sp_renumbered.raw", tmp_path,
                     ports=RENUMBERED)
    np.testing.assert_allclose(net.s, np.broadcast_to(star_s(), net.s.shape),
                               rtol=1e-9, atol=1e-12)


def test_renumbered_bench_read_in_order_is_caught(runs, tmp_path):
    net, _ = written(runs, "star_sp_renumbered.raw", tmp_path)
    assert not np.allclose(net.s, star_s(), rtol=1e-6)


def test_every_port_swap_changes_the_star():
    # The star's resistors differ, so the comparisons above catch any swap
    s = star_s()
    for order in itertools.permutations(range(4)):
        if list(order) != [0, 1, 2, 3]:
            assert not np.allclose(s[np.ix_(order, order)], s, rtol=1e-6)


def test_a_port_named_twice_fails(runs, tmp_path):
    with pytest.raises(RawFileError, match="each port named once"):
        written(runs, "star_sp.raw", tmp_path,
                ports=dict(inp=1, inn=1, outp=3, outn=4))


def test_a_two_port_fails(runs, tmp_path):
    with pytest.raises(RawFileError, match="a 2-port"):
        written(runs, "unilateral_sp.raw", tmp_path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        write([tmp_path / "sp_wide.raw"], tmp_path / "star.s4p", [])
    assert not (tmp_path / "star.s4p").exists()


def test_a_truncated_raw_file_fails(runs, tmp_path):
    data = (runs / "star_sp.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) - 16])
    with pytest.raises(RawFileError, match="truncated"):
        write([tmp_path / "cut.raw"], tmp_path / "star.s4p", [])


def test_a_garbled_header_fails(runs, tmp_path):
    data = (runs / "star_sp.raw").read_bytes()
    (tmp_path / "garbled.raw").write_bytes(data.replace(b"No. Points:", b"No Points:", 1))
    with pytest.raises(RawFileError, match="unexpected header line"):
        write([tmp_path / "garbled.raw"], tmp_path / "star.s4p", [])


# ----------------------------------------------------------------------------
# Two sweeps merged
# ----------------------------------------------------------------------------

MERGED_F = [1e9, 2e9, 2.5e9, 2.75e9, 3e9, 3.25e9, 3.5e9, 4e9, 5e9]


@pytest.mark.parametrize("raws", [["rc4_band_sp.raw", "rc4_wide_sp.raw"],
                                  ["rc4_wide_sp.raw", "rc4_band_sp.raw"]])
def test_sweeps_merge_in_rising_frequency_once_each(runs, tmp_path, raws):
    net, text = written(runs, raws, tmp_path)
    np.testing.assert_allclose(net.f, MERGED_F, rtol=1e-12)
    np.testing.assert_allclose(net.s, rc_s(net.f), rtol=1e-9, atol=1e-12)
    assert "! rc4_band_sp.raw: 2.5 to 3.5 GHz, 5 points\n" in text
    assert "! rc4_wide_sp.raw: 1 to 5 GHz, 5 points\n" in text
    assert "! merged: 9 points in rising frequency\n" in text


def test_the_capacitor_makes_s_change_with_frequency():
    # Otherwise a merge that sorted the frequencies alone would pass
    s = rc_s(MERGED_F)
    assert not np.allclose(s[0], s[-1], rtol=1e-3)


def test_sweeps_that_differ_at_a_shared_point_fail(runs, tmp_path):
    with pytest.raises(RawFileError, match="two sweeps differ at 2.4e\\+09 Hz"):
        written(runs, ["star_sp.raw", "star_sp_renumbered.raw"], tmp_path)


# ----------------------------------------------------------------------------
# Package notes
# ----------------------------------------------------------------------------

@pytest.fixture
def sp_deck():
    return trim.inlined(ROOT / "bench" / "sp.sp")


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("0.1", 0.1), ("50f", 50e-15),
                                         ("2.5meg", 2.5e6), ("1m", 1e-3), ("3e-9", 3e-9)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_a_garbled_spice_number_fails():
    with pytest.raises(RawFileError, match="not a SPICE number"):
        spice_number("{lbond}")


def test_package_of_the_sp_bench(sp_deck):
    notes = package_notes(sp_deck)
    assert notes[0] == ("package: bonds of 1 nH and 0.1 ohm each, 1 on inp, 1 on inn, "
                        "4 on vdd, 4 on vss, 4 on vss3")
    assert notes[1].startswith("2 input pads of 50 fF, each with ESD diodes ")
    assert "diode_pw2nd_05v5 (area 32 um2, perimeter 72 um)" in notes[1]
    assert "diode_pd2nw_05v5 (area 32 um2, perimeter 72 um)" in notes[1]
    assert notes[2] == ("ports 1 and 2 on the board side of the input bonds, "
                        "ports 3 and 4 on the die")


def test_package_takes_the_bond_inductance_of_the_run(sp_deck):
    deck = re.sub(r"^\.param lbond = \S+$", ".param lbond = 0.5n", sp_deck, flags=re.M)
    assert package_notes(deck)[0].startswith("package: bonds of 0.5 nH and 0.1 ohm")


def test_a_bond_dropped_from_a_net_is_counted(sp_deck):
    deck = re.sub(r"^xbvss34 .*$", "", sp_deck, flags=re.M)
    assert "4 on vss, 3 on vss3" in package_notes(deck)[0]


def test_an_input_port_on_the_die_fails(sp_deck):
    deck = re.sub(r"^vp1\s+inp\s", "vp1   pin_inp ", sp_deck, flags=re.M)
    with pytest.raises(RawFileError, match="board ends of the input bonds"):
        package_notes(deck)


def test_an_output_port_on_a_package_net_fails(sp_deck):
    deck = re.sub(r"^cblk3\s+p3\s+outp", "cblk3 p3    pin_vdd", sp_deck, flags=re.M)
    with pytest.raises(RawFileError, match="port 3 touches a net of the package"):
        package_notes(deck)


def test_a_deck_without_the_package_fails(sp_deck):
    deck = sp_deck.replace(".subckt orcette_pad", ".subckt other_pad")
    with pytest.raises(RawFileError, match="no subcircuit orcette_pad"):
        package_notes(deck)
