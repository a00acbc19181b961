# ----------------------------------------------------------------------------
# test_mixedmode.py   mixed-mode S-parameters against closed forms
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ngspice_run import run_deck
from orcette.mixedmode import (MixedMode, cmrr_db, cmrr_floating_load_db,
                               mixed_mode, mu, mu_min, mu_min_below,
                               network_from_plot,
                               sdd11_max_db, terminated_gains)
from orcette.rawfile import RawFileError, find_plot, read_raw

Z0 = 50.0
STAR = {"inp": 10.0, "inn": 30.0, "outp": 20.0, "outn": 60.0, "rg": 40.0}
F_SP = np.array([2.40e9, 2.44e9, 2.48e9])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sp")
    for deck in ("star_sp.sp", "star_sp_renumbered.sp", "unilateral_sp.sp",
                 "lattice_sp.sp", "lattice_sp_renumbered.sp"):
        run_deck(deck, folder)
    return folder


def sp_network(folder, raw):
    return network_from_plot(find_plot(read_raw(folder / raw), "SP Analysis"))


def star_closed_form():
    """Mixed-mode blocks of tests/cases/star4.cir between 50 ohm ports.

    With g = 1/(R + z0) for each terminal, Z = diag(R) + rg 11^T and
    Sherman-Morrison give S = I - 2 z0 (Z + z0)^-1 as
        S_ij = delta_ij (1 - 2 z0 g_i) + c g_i g_j,
        c = 2 z0 rg / (1 + rg sum g).
    Projecting each pair (p, n) on u_d = (1, -1)/sqrt2 and
    u_c = (1, 1)/sqrt2, with m_d = g_p - g_n and m_c = g_p + g_n:
        S_xy[k, l] = delta_kl D_xy(k) + (c/2) m_x(k) m_y(l),
        D_dd = D_cc = 1 - z0 (g_p + g_n),  D_dc = D_cd = -z0 (g_p - g_n),
    for output mode x at pair k and input mode y at pair l (k, l: in, out).
    """
    g = {t: 1 / (STAR[t] + Z0) for t in ("inp", "inn", "outp", "outn")}
    c = 2 * Z0 * STAR["rg"] / (1 + STAR["rg"] * sum(g.values()))
    pair = [(g["inp"], g["inn"]), (g["outp"], g["outn"])]
    m = {"d": [gp - gn for gp, gn in pair], "c": [gp + gn for gp, gn in pair]}
    same = [1 - Z0 * (gp + gn) for gp, gn in pair]
    conv = [-Z0 * (gp - gn) for gp, gn in pair]
    blocks = {}
    for x in "dc":
        for y in "dc":
            d = same if x == y else conv
            blocks[x + y] = np.array(
                [[(d[k] if k == l else 0) + c / 2 * m[x][k] * m[y][l]
                  for l in range(2)] for k in range(2)])
    return blocks


def assert_star(mm):
    want = star_closed_form()
    np.testing.assert_allclose(mm.f, F_SP, rtol=1e-12)
    for mode in ("dd", "cc", "dc", "cd"):
        got = getattr(mm, mode)
        assert got.shape == (3, 2, 2)
        np.testing.assert_allclose(got, np.broadcast_to(want[mode], got.shape),
                                   rtol=1e-9, atol=1e-12, err_msg=mode)


def test_star_in_order_matches_closed_form(runs):
    assert_star(mixed_mode(sp_network(runs, "star_sp.raw"), 1, 2, 3, 4))


def test_star_renumbered_gives_the_same_mixed_mode(runs):
    renumbered = sp_network(runs, "star_sp_renumbered.raw")
    assert_star(mixed_mode(renumbered, inp=3, inn=1, outp=4, outn=2))


def test_told_order_is_checked(runs):
    net = sp_network(runs, "star_sp.raw")
    with pytest.raises(ValueError, match="each of its ports 1 to 4"):
        mixed_mode(net, 1, 1, 3, 4)
    with pytest.raises(ValueError, match="each of its ports 1 to 4"):
        mixed_mode(net, 0, 1, 2, 3)


def test_s_i_j_is_the_wave_out_of_i_over_the_wave_into_j(runs):
    s = sp_network(runs, "unilateral_sp.raw").s
    want = np.array([[0.5, 0.0], [-5.0, 1 / 3]])
    np.testing.assert_allclose(s, np.broadcast_to(want, s.shape), atol=1e-12)


def test_an_incomplete_set_of_s_vectors_fails(runs):
    plot = find_plot(read_raw(runs / "unilateral_sp.raw"), "SP Analysis")
    keep = [k for k, n in enumerate(plot.names) if n != "s_1_2"]
    cut = type(plot)(plot.path, plot.title, plot.name, plot.flags,
                     tuple(plot.names[k] for k in keep),
                     tuple(plot.kinds[k] for k in keep),
                     tuple(plot.vectors[k] for k in keep))
    with pytest.raises(RawFileError, match="lacks s_1_2"):
        network_from_plot(cut)


# ----------------------------------------------------------------------------
# mu
# ----------------------------------------------------------------------------

def test_mu_of_the_one_way_two_port_is_one_over_s22(runs):
    # mu' (the output-side factor) would give 1/|S11| = 2 here
    np.testing.assert_allclose(mu(sp_network(runs, "unilateral_sp.raw").s),
                               3.0, rtol=1e-12)


def test_mu_of_a_matched_pad_is_its_loss():
    k = 10 ** (6 / 20)
    s = np.array([[[0, 1 / k], [1 / k, 0]]], complex)
    np.testing.assert_allclose(mu(s), k ** 2, rtol=1e-12)


@pytest.mark.parametrize("r", [10.0, 50.0, 200.0])
def test_mu_of_a_series_resistor_is_one(r):
    # r between two 50 ohm ports: S11 = S22 = x = r/(r + 100),
    # S21 = S12 = 1 - x, Delta = 2x - 1, so |S22 - Delta conj(S11)| =
    # 2x(1 - x) and mu = (1 - x^2)/(2x(1 - x) + (1 - x)^2) = 1
    x = r / (r + 2 * Z0)
    s = np.array([[[x, 1 - x], [1 - x, x]]], complex)
    np.testing.assert_allclose(mu(s), 1.0, rtol=1e-12)


def one_way(s11, s22, s21=4.0):
    """Two-ports over frequency with S12 = 0, whose mu is 1/|S22|."""
    s22 = np.asarray(s22, complex)
    s = np.zeros((len(s22), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = s11, s21, s22
    return s


def mixed(f, dd=None, cc=None, dc=None, cd=None):
    zero = np.zeros((len(f), 2, 2), complex)
    return MixedMode(np.asarray(f, float), *(zero if x is None else x
                                             for x in (dd, cc, dc, cd)))


@pytest.mark.parametrize("dd_s22, cc_s22, want", [
    ([1 / 3, 1 / 5], [1 / 4, 1 / 4], 3.0),    # the differential mode worst
    ([1 / 4, 1 / 4], [1 / 5, 1 / 3], 3.0),    # the common mode worst
    ([1 / 2, 1 / 5], [1 / 5, 1 / 4], 2.0),    # worst at the first frequency
    ([1 / 5, 1 / 4], [1 / 4, 1 / 2], 2.0),    # worst at the last frequency
])
def test_mu_min_takes_the_smaller_mode_and_frequency(dd_s22, cc_s22, want):
    mm = mixed([1e9, 2e9], dd=one_way(0.5, dd_s22), cc=one_way(0.2, cc_s22))
    assert mu_min(mm) == pytest.approx(want, rel=1e-12)


# ----------------------------------------------------------------------------
# CMRR and the band's S11
# ----------------------------------------------------------------------------

def test_cmrr_of_the_star_matches_closed_form(runs):
    mm = mixed_mode(sp_network(runs, "star_sp.raw"), 1, 2, 3, 4)
    want = star_closed_form()
    ratio = abs(want["dd"][1, 0]) / max(abs(want["cc"][1, 0]),
                                        abs(want["dc"][1, 0]))
    assert cmrr_db(mm, 2.44e9) == pytest.approx(20 * math.log10(ratio),
                                                abs=1e-9)


LATTICE = [("inp", "outp", 30.0), ("inn", "outn", 50.0), ("inp", "outn", 200.0),
           ("inn", "outp", 300.0), ("inp", None, 70.0), ("inn", None, 90.0),
           ("outp", None, 100.0), ("outn", None, 150.0)]
NODES = ("inp", "inn", "outp", "outn")


def lattice_gains(load):
    """Voltage gains of tests/cases/lattice4.cir driven from 50 ohm per
    input, by nodal analysis of the whole circuit; load is a list of
    (node, node or None for ground, ohm) across the outputs."""
    g = np.zeros((4, 4))
    for a, b, ohm in LATTICE + load:
        stamp(g, NODES.index(a), None if b is None else NODES.index(b),
              1 / ohm)
    g[0, 0] += 1 / Z0
    g[1, 1] += 1 / Z0
    out = []
    for ep, en in ((0.5, -0.5), (1.0, 1.0)):
        v = np.linalg.solve(g, [ep / Z0, en / Z0, 0, 0])
        out.append((v[2] - v[3], (v[2] + v[3]) / 2))
    (vod_d, _), (vod_c, voc_c) = out
    return 2 * vod_d, 2 * voc_c, vod_c


def stamp(g, a, b, y):
    g[a, a] += y
    if b is not None:
        g[b, b] += y
        g[a, b] -= y
        g[b, a] -= y


ORDERS = [("lattice_sp.raw", (1, 2, 3, 4)),
          ("lattice_sp_renumbered.raw", (3, 1, 4, 2))]


@pytest.mark.parametrize("raw, order", ORDERS)
def test_gains_into_50_ohm_loads_are_the_s_parameters(runs, raw, order):
    net = sp_network(runs, raw)
    mm = mixed_mode(net, *order)
    dd, cc, dc = terminated_gains(net, np.eye(2) / Z0, *order)
    assert dd[1] == pytest.approx(mm.dd[1, 1, 0], abs=1e-9)
    assert cc[1] == pytest.approx(mm.cc[1, 1, 0], abs=1e-9)
    assert dc[1] == pytest.approx(mm.dc[1, 1, 0], abs=1e-9)
    want = lattice_gains([("outp", None, Z0), ("outn", None, Z0)])
    assert (dd[1], cc[1], dc[1]) == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("raw, order", ORDERS)
def test_cmrr_with_a_floating_load_matches_nodal_analysis(runs, raw, order):
    net = sp_network(runs, raw)
    dd, cc, dc = lattice_gains([("outp", "outn", 100.0)])
    assert abs(dc) > 0.01 and abs(cc) > 0.01 and abs(dd) > 0.1
    want = 20 * math.log10(abs(dd) / max(abs(cc), abs(dc)))
    assert cmrr_floating_load_db(net, 100.0, 2.44e9, *order) == \
        pytest.approx(want, abs=1e-9)
    got = terminated_gains(net, np.array([[1, -1], [-1, 1]]) / 100.0, *order)
    assert (got[0][1], got[1][1], got[2][1]) == pytest.approx((dd, cc, dc),
                                                              abs=1e-9)


def gains(sdd21, scc21, sdc21):
    s = np.zeros((3, 2, 2), complex)
    blocks = []
    for value in (sdd21, scc21, sdc21):
        b = s.copy()
        b[:, 1, 0] = value
        blocks.append(b)
    return mixed(F_SP, dd=blocks[0], cc=blocks[1], dc=blocks[2])


@pytest.mark.parametrize("scc21, sdc21", [(0.1, -0.2j), (0.2j, -0.1)])
def test_cmrr_takes_the_larger_of_common_gain_and_conversion(scc21, sdc21):
    assert cmrr_db(gains(10.0, scc21, sdc21), 2.44e9) == \
        pytest.approx(20 * math.log10(50), abs=1e-12)


def test_cmrr_off_the_frequency_points_fails():
    with pytest.raises(ValueError, match="not a point of the data"):
        cmrr_db(gains(10.0, 0.1, 0.1), 2.45e9)

def test_cmrr_without_common_mode_gain_or_conversion_fails():
    with pytest.raises(ValueError, match="CMRR at .* is undefined"):
        cmrr_db(gains(10.0, 0.0, 0.0), 2.44e9)


def band(f, s11):
    dd = np.zeros((len(f), 2, 2), complex)
    dd[:, 0, 0] = s11
    return mixed(f, dd=dd)


F_BAND = np.linspace(2.38e9, 2.50e9, 13)      # 10 MHz apart, edges on points
#                   2.38 2.39 2.40 2.41 2.42 2.43 2.44 2.45 2.46 2.47 2.48 ...
RISING = np.array([0.9, 0.8, 0.30, 0.31, 0.32, 0.33, 0.34, 0.35, 0.36,
                   0.37, 0.38, 0.8, 0.9])


@pytest.mark.parametrize("s11, want", [
    (RISING, 0.38),                      # worst at the upper edge
    (RISING[::-1], 0.38),                # worst at the lower edge
    (np.r_[RISING[:6], 0.5j, RISING[7:]], 0.5),    # worst inside
])
def test_sdd11_max_over_the_band(s11, want):
    assert sdd11_max_db(band(F_BAND, s11)) == \
        pytest.approx(20 * math.log10(want), abs=1e-12)


def test_sdd11_edges_between_points_are_interpolated():
    f = np.array([2.39e9, 2.41e9, 2.47e9, 2.49e9])
    s11 = np.array([0.6, 0.2, 0.2, 0.2])       # 0.4 at 2.40 GHz
    assert sdd11_max_db(band(f, s11)) == \
        pytest.approx(20 * math.log10(0.4), abs=1e-12)


@pytest.mark.parametrize("lo, hi", [(2.41e9, 2.50e9), (2.38e9, 2.47e9)])
def test_sdd11_fails_when_the_band_is_not_covered(lo, hi):
    f = np.linspace(lo, hi, 10)
    with pytest.raises(ValueError, match="does not cover the band"):
        sdd11_max_db(band(f, np.full(10, 0.1)))


@pytest.mark.parametrize("dd_s22, cc_s22, want, f_want", [
    ([1 / 3, 1 / 5, 1 / 1.01], [1 / 4, 1 / 4, 1 / 1.02], 3.0, 1e9),   # differential, below
    ([1 / 4, 1 / 4, 1 / 1.02], [1 / 5, 1 / 3, 1 / 1.01], 3.0, 2e9),   # common mode, below
])
def test_mu_below_leaves_out_the_top_of_the_sweep(dd_s22, cc_s22, want, f_want):
    mm = mixed([1e9, 2e9, 20e9], dd=one_way(0.5, dd_s22), cc=one_way(0.2, cc_s22))
    assert mu_min(mm) == pytest.approx(1.01, rel=1e-12)
    value, f = mu_min_below(mm, 10e9)
    assert value == pytest.approx(want, rel=1e-12)
    assert f == f_want


def test_mu_below_the_whole_sweep_fails():
    mm = mixed([11e9, 12e9], dd=one_way(0.5, [0.5, 0.5]), cc=one_way(0.2, [0.5, 0.5]))
    with pytest.raises(ValueError):
        mu_min_below(mm, 10e9)
