# ----------------------------------------------------------------------------
# test_model.py   cascade equations and the section cut
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from orcette import model, sections
from orcette.rawfile import RawFileError

Z0 = model.Z_DIFF


def series(z):
    """A series impedance z in a Z0 system."""
    return model.two_port([[z / (z + 2 * Z0), 2 * Z0 / (z + 2 * Z0)],
                           [2 * Z0 / (z + 2 * Z0), z / (z + 2 * Z0)]])


def shunt(y):
    """A shunt admittance y in a Z0 system."""
    d = 2 + y * Z0
    return model.two_port([[-y * Z0 / d, 2 / d], [2 / d, -y * Z0 / d]])


def attenuator(db):
    a = 10 ** (-db / 20)
    return model.two_port([[0, a], [a, 0]])


# ----------------------------------------------------------------------------
# Two-ports
# ----------------------------------------------------------------------------

def test_two_matched_attenuators_add_in_db():
    s = model.cascade([attenuator(3), attenuator(6)]).s[0]
    assert 20 * np.log10(abs(s[1, 0])) == pytest.approx(-9, abs=1e-9)
    assert abs(s[0, 0]) < 1e-12 and abs(s[1, 1]) < 1e-12


def test_series_then_shunt_is_the_l_section_of_its_abcd_matrix():
    # ABCD of a series z followed by a shunt y: [[1 + z y, z], [y, 1]]
    z, y = 50.0 + 20j, 1 / 80.0
    a, b, c, d = 1 + z * y, z, y, 1
    delta = a + b / Z0 + c * Z0 + d
    s = model.cascade([series(z), shunt(y)]).s[0]
    assert s[0, 0] == pytest.approx((a + b / Z0 - c * Z0 - d) / delta)
    assert s[1, 1] == pytest.approx((-a + b / Z0 - c * Z0 + d) / delta)
    assert s[1, 0] == pytest.approx(2 / delta)
    swapped = model.cascade([shunt(y), series(z)]).s[0]
    assert abs(swapped[0, 0] - s[0, 0]) > 0.1


def test_reflections_of_a_unilateral_amplifier():
    s = np.array([[0.2, 0], [4, 0.5]])
    assert model.output_reflection(s, 0.3) == pytest.approx(0.5)
    assert model.input_reflection(s, 0.3) == pytest.approx(0.2)
    assert model.impedance(model.reflection(30 - 40j)) == pytest.approx(30 - 40j)


def test_available_gain_from_a_matched_source():
    # G_a = |S21|^2 / (1 - |S22|^2) with Gamma_s = 0
    s = np.array([[0.2, 0], [2, 0.5]])
    assert model.available_gain(s, 0) == pytest.approx(4 / 0.75)
    # a source mismatched to S11 = 0 loses 1 - |Gamma_s|^2
    assert model.available_gain(np.array([[0, 0], [2, 0.5]]), 0.6) == \
        pytest.approx(4 * (1 - 0.36) / 0.75)


def test_available_gain_of_a_pad_is_its_loss():
    s = attenuator(6).s[0]
    assert 10 * np.log10(model.available_gain(s, 0)) == pytest.approx(-6)


# ----------------------------------------------------------------------------
# Noise and compression
# ----------------------------------------------------------------------------

def test_friis_on_two_stages():
    # F = F1 + (F2 - 1) / G1 = 2 + 4 / 10
    assert model.friis([2.0, 5.0], [10.0, 3.0]) == pytest.approx(2.4)
    assert model.friis([5.0, 2.0], [3.0, 10.0]) == pytest.approx(5 + 1 / 3)


def test_friis_refuses_a_factor_below_one_or_a_gain_of_zero():
    with pytest.raises(ValueError):
        model.friis([0.9, 2.0], [10.0, 1.0])
    with pytest.raises(ValueError):
        model.friis([2.0, 2.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        model.friis([2.0], [10.0, 1.0])


def test_compression_of_two_stages():
    # 1 / P = 1 / 1 mW + 100 / 10 mW
    p = model.compression_cascade([1e-3, 10e-3], [100.0, 2.0])
    assert p == pytest.approx(1 / 11000)
    assert model.dbm(p) == pytest.approx(10 * np.log10(1 / 11))
    reverse = model.compression_cascade([10e-3, 1e-3], [2.0, 100.0])
    assert reverse == pytest.approx(1 / (100 + 2000))


def test_a_linear_stage_adds_only_gain():
    p = model.compression_cascade([None, 10e-3], [0.5, 10.0])
    assert p == pytest.approx(20e-3)
    with pytest.raises(ValueError):
        model.compression_cascade([None, None], [1.0, 1.0])


def test_one_db_point_of_a_soft_limiter():
    # |G| = 1 / sqrt(1 + P / Ps) falls 1 dB at P = Ps (10^0.1 - 1)
    ps_dbm = -10.0
    levels = np.arange(-40.0, 0.1, 0.5)
    gains = 1 / np.sqrt(1 + 10 ** ((levels - ps_dbm) / 10))
    expected = ps_dbm + 10 * np.log10(10 ** 0.1 - 1)
    assert model.one_db_point(levels, gains) == pytest.approx(expected, abs=0.02)
    order = np.arange(len(levels))[::-1]
    assert model.one_db_point(levels[order], gains[order]) == \
        pytest.approx(expected, abs=0.02)


def test_one_db_point_needs_a_fall_and_a_small_signal_start():
    levels = np.array([-40.0, -30.0, -20.0])
    with pytest.raises(ValueError, match="never falls"):
        model.one_db_point(levels, [1.0, 0.99, 0.95])
    with pytest.raises(ValueError, match="starts in compression"):
        model.one_db_point(levels, [1.0, 0.9, 0.5])
    with pytest.raises(ValueError):
        model.one_db_point(levels, [1.0, np.nan, 0.5])


def test_emf_of_an_available_power():
    # P = E^2 / (8 R): 1 mW from 100 ohm needs 0.894 V peak
    assert model.emf_for(0.0, 100.0) == pytest.approx(np.sqrt(0.8))
    assert model.emf_for(-3.0103, 50.0) == pytest.approx(np.sqrt(0.2), rel=1e-4)


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(RawFileError):
        model.tone_amplitudes(tmp_path, "stage1", 0.01)
    (tmp_path / "stage1_tran_0.01.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(RawFileError):
        model.tone_amplitudes(tmp_path, "stage1", 0.01)
    (tmp_path / "stage2_noise.raw").write_bytes(b"\x00garbled")
    with pytest.raises(RawFileError):
        model.noise_factor(tmp_path, "stage2", 50.0)


def test_a_source_with_negative_resistance_is_refused():
    assert model.side_impedance(-2 - 400j, "load") == pytest.approx(-200j)
    with pytest.raises(ValueError):
        model.side_impedance(-50 - 100j, "load")


# ----------------------------------------------------------------------------
# Section cut
# ----------------------------------------------------------------------------

CORE = """\
* a made-up core on the real core's ports
.subckt orcette_core in1p in1n s1p s1n t1 d1p d1n d2p d2n t2 outp outn t3 vreg rep vdd vss
X0 d1p xs1_gp s1p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 d2p d1p t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 outp d2p t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4
X3 xs1_gp in1p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X5 rep rep xrep_src vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
C0 d1p d2p 2f
C1 d2p outn 1f
C2 d1n xrep_src 0.1f
.ends
"""

TOP = """\
.subckt orcette inp inn outp outn vdd vss iref trim4 trim3 trim2 trim1 trim0
xcore  in1p in1n s1p s1n t1 d1p d1n d2p d2n t2 outp outn t3 vreg rep vdd vss  orcette_core
rgp    lgp   in1p  4.3
xlgp   inp   lgp   orcette_inductor l=12.5n
xld2p  vreg  d2p   orcette_inductor l=1.68n
.ends orcette
"""


PACKAGE = """\
.param lbond = 1n
.subckt orcette_bond board die
l1 board mid {lbond}
r1 mid die 0.1
.ends orcette_bond
.subckt orcette_package inp inn vdd gnd pin_inp pin_inn pin_vdd pin_vss pin_vss3
xbinp inp pin_inp orcette_bond
xbinn inn pin_inn orcette_bond
cpp pin_inp pin_vss 50f
xbvdd1 vdd pin_vdd orcette_bond
xbvss1 gnd pin_vss orcette_bond
xbvss31 gnd pin_vss3 orcette_bond
.ends orcette_package
"""


def names_in(index):
    ports, elements = sections.subcircuit(CORE, "orcette_core", "test")
    parts, rest = sections.partition(elements, "test")
    return [e.name for e in parts[index]], [e.name for e in rest]


def test_each_element_goes_to_the_section_that_drives_its_nets():
    assert names_in(2)[0] == ["X0", "X3", "C2"]
    assert names_in(3)[0] == ["X1", "C0"]
    assert names_in(4)[0] == ["X2", "C1"]
    assert names_in(0)[0] == [] and names_in(1)[0] == []
    assert names_in(0)[1] == ["X4", "X5"]


def test_section_netlist_wires_the_core_and_top_level_parts():
    top, _ = sections.packaged(TOP, PACKAGE)
    text = sections.section_netlist(CORE, top, 3)
    assert ".subckt orcette_core_stage2 d1p d2p t2 vss\n" in text
    assert "xcore d1p d2p t2 vss orcette_core_stage2" in text
    assert "xld2p vreg d2p orcette_inductor l=1.68n" in text
    assert "rgp" not in text and "xlgp" not in text
    assert text.count(".subckt") == 2
    first = sections.section_netlist(CORE, top, 2)
    assert "C2 d1n vss 0.1f" in first
    network = sections.section_netlist(CORE, top, 1)
    assert "xlgp pin_inp lgp orcette_inductor l=12.5n" in network
    assert "rgp lgp in1p 4.3" in network and "xbinp" not in network


def test_a_bank_behind_its_resistor_is_taken_as_the_supply():
    core = CORE.replace("X4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25",
                        "X4 net_91_795_141_025 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n"
                        "X6 vdd net_91_795_141_025 vss sky130_fd_pr__res_high_po_5p73 l=0.51\n"
                        "C3 net_91_795_141_025 t3 0.2f")
    _, elements = sections.subcircuit(core, "orcette_core", "test")
    parts, rest = sections.partition(elements, "test")
    assert sorted(e.name for e in parts[4]) == ["C1", "C3", "X2"]
    assert {"X4", "X6"} <= {e.name for e in rest}
    top, _ = sections.packaged(TOP, PACKAGE)
    assert "C3 vdd t3 0.2f" in sections.section_netlist(core, top, 4)

    # A net that a resistor ties to a signal net stays unknown
    core = core.replace("X6 vdd net_91_795_141_025", "X6 t2 net_91_795_141_025")
    _, elements = sections.subcircuit(core, "orcette_core", "test")
    with pytest.raises(RawFileError, match="in no section"):
        sections.partition(elements, "test")


def test_the_self_trim_cells_stay_out_of_every_section():
    top_text = TOP.replace(
        "xld2p  vreg  d2p   orcette_inductor l=1.68n\n",
        "xld2p  vreg  d2p   orcette_inductor l=1.68n\n"
        "xdet   inp inn s1p s1n outp outn en swap det_a det_b vdd vss  orcette_detector\n"
        "xcmp   det_a det_b en az latch q vdd vss              orcette_comparator\n")
    top, _ = sections.packaged(top_text, PACKAGE)
    for index in range(len(sections.SECTIONS)):
        text = sections.section_netlist(CORE, top, index)
        assert "xdet" not in text and "xcmp" not in text


def test_the_unpackaged_top_level_is_refused():
    with pytest.raises(RawFileError, match="span sections"):
        sections.section_netlist(CORE, TOP, 1)


def test_an_element_across_two_stages_is_refused():
    core = CORE.replace("C1 d2p outn 1f", "C1 d1p outn 1f")
    _, elements = sections.subcircuit(core, "orcette_core", "test")
    with pytest.raises(RawFileError, match="span sections"):
        sections.partition(elements, "test")


def test_an_unknown_net_or_missing_core_is_refused():
    core = CORE.replace("C0 d1p d2p 2f", "C0 d1p xs2_new 2f")
    _, elements = sections.subcircuit(core, "orcette_core", "test")
    with pytest.raises(RawFileError, match="in no section"):
        sections.partition(elements, "test")
    with pytest.raises(RawFileError, match="no subcircuit"):
        sections.section_netlist(CORE.replace("orcette_core", "other"), TOP, 1)
    with pytest.raises(RawFileError, match="cannot read"):
        sections.subcircuit(CORE.replace("C0 d1p d2p 2f", "C0 d1p"),
                            "orcette_core", "test")


def test_the_package_input_path_goes_in_front_of_the_inputs():
    top, defs = sections.packaged(TOP, PACKAGE)
    assert "xbinp inp pin_inp orcette_bond" in top
    assert "cpp pin_inp vss 50f" in top
    assert "xlgp pin_inp lgp orcette_inductor l=12.5n" in top
    assert "xbvdd1" not in top and "xbvss1" not in top
    assert ".subckt orcette_bond" in defs and "orcette_package" not in defs
    text = sections.section_netlist(CORE, top, 0)
    assert "xbinp inp pin_inp orcette_bond" in text
    assert "cpp pin_inp vss 50f" in text
    assert "xlgp" not in text


def test_a_package_without_input_bonds_is_refused():
    with pytest.raises(RawFileError, match="no bond or pad"):
        sections.packaged(TOP, PACKAGE.replace("xbinp inp pin_inp", "xbinp inp other")
                          .replace("xbinn inn pin_inn", "xbinn inn other")
                          .replace("cpp pin_inp", "cpp other"))
    with pytest.raises(RawFileError, match="no .ends"):
        sections.packaged(TOP, PACKAGE.replace(".ends orcette_package\n", ""))


def test_the_rail_bonds_reach_the_die_grounds():
    bonds = sections.rail_bonds(PACKAGE)
    assert "xbvdd1 vdd dvdd orcette_bond" in bonds
    assert "xbvss1 0 dvss orcette_bond" in bonds
    assert "xbvss31 0 dvss3 orcette_bond" in bonds
    assert "xbinp" not in bonds and "cpp" not in bonds
    with pytest.raises(RawFileError, match="no bond to dvss3"):
        sections.rail_bonds(PACKAGE.replace("xbvss31 gnd pin_vss3 orcette_bond\n", ""))
