# ----------------------------------------------------------------------------
# test_touchstone.py   Touchstone export of sp raw files
# ----------------------------------------------------------------------------

import itertools

import numpy as np
import pytest
import skrf

from ngspice_run import run_deck
from orcette.rawfile import RawFileError
from orcette.touchstone import ORDER, write

Z0 = 50.0
STAR = {"inp": 10.0, "inn": 30.0, "outp": 20.0, "outn": 60.0, "rg": 40.0}
RENUMBERED = dict(inp=3, inn=1, outp=4, outn=2)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("touchstone")
    for deck in ("star_sp.sp", "star_sp_renumbered.sp", "unilateral_sp.sp"):
        run_deck(deck, folder)
    return folder


def star_s():
    """S of tests/cases/star4.cir between 50 ohm ports in ORDER:
    S_ij = delta_ij (1 - 2 z0 g_i) + c g_i g_j, with g = 1/(R + z0) for
    each terminal and c = 2 z0 rg / (1 + rg sum g)."""
    g = np.array([1 / (STAR[name] + Z0) for name in ORDER])
    c = 2 * Z0 * STAR["rg"] / (1 + STAR["rg"] * g.sum())
    return np.diag(1 - 2 * Z0 * g) + c * np.outer(g, g)


def written(runs, raw, tmp_path, **ports):
    path = tmp_path / "star.s4p"
    write(runs / raw, path, ["corner tt_27C_1v80, trim code 5"], **ports)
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
        write(tmp_path / "sp_wide.raw", tmp_path / "star.s4p", [])
    assert not (tmp_path / "star.s4p").exists()


def test_a_truncated_raw_file_fails(runs, tmp_path):
    data = (runs / "star_sp.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) - 16])
    with pytest.raises(RawFileError, match="truncated"):
        write(tmp_path / "cut.raw", tmp_path / "star.s4p", [])


def test_a_garbled_header_fails(runs, tmp_path):
    data = (runs / "star_sp.raw").read_bytes()
    (tmp_path / "garbled.raw").write_bytes(data.replace(b"No. Points:", b"No Points:", 1))
    with pytest.raises(RawFileError, match="unexpected header line"):
        write(tmp_path / "garbled.raw", tmp_path / "star.s4p", [])
