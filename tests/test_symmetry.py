# ----------------------------------------------------------------------------
# test_symmetry.py   p/n balance of the extracted wiring capacitance
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from orcette import symmetry
from orcette.rawfile import RawFileError

CASE = (Path(__file__).parent / "cases" / "symmetry_core.sp").read_text()


def figures(text):
    return symmetry.worst(symmetry.balance(symmetry.wiring_ff(text, "case"), "case"))


def test_each_net_sums_its_capacitor_lines_only():
    totals = symmetry.wiring_ff(CASE, "case")
    assert totals["in1p"] == pytest.approx(30) and totals["in1n"] == pytest.approx(30)
    assert totals["xs1_gp"] == pytest.approx(41) and totals["xs1_gn"] == pytest.approx(41)
    assert totals["d1p"] == pytest.approx(120) and totals["d1n"] == pytest.approx(120)
    assert totals["outp"] == pytest.approx(53.5) and totals["outn"] == pytest.approx(53.5)


def test_a_pair_within_1_ff_but_over_5_percent_holds():
    found = figures(CASE)
    assert found["worst_ff"] == pytest.approx(0.8)
    assert found["worst_pct"] == pytest.approx(100 * 0.8 / 12)
    assert found["worst_ratio"] == pytest.approx(0.8)


@pytest.mark.parametrize("line, swapped", [("Cw7 d1p vss 100f", "Cw7 d1p vss 90f"),
                                           ("Cw8 d1n vss 100f", "Cw8 d1n vss 90f")])
def test_a_pair_out_by_10_ff_fails_in_either_order(line, swapped):
    found = figures(CASE.replace(line, swapped))
    assert found["worst_ff"] == pytest.approx(10)
    assert found["worst_pct"] == pytest.approx(100 * 10 / 120)
    assert found["worst_ratio"] == pytest.approx(10 / 6)


@pytest.mark.parametrize("line, swapped", [("Cw0 in1p vss 30f", "Cw0 in1p vss 40f"),
                                           ("Cw13 outn vss 5e-14", "Cw13 outn vss 6e-14")])
def test_the_worst_is_found_in_the_first_pair_and_the_last(line, swapped):
    found = figures(CASE.replace(line, swapped))
    assert found["worst_ff"] == pytest.approx(10)
    assert found["worst_ratio"] > 1


def test_a_missing_net_fails():
    with pytest.raises(RawFileError, match="s1n"):
        figures(CASE.replace("Cw6 s1n vss 10.5f\n", ""))


@pytest.mark.parametrize("line", ["Cw6 s1n vss 10.5q", "Cw6 s1n vss", "Cw6 s1n vss 10f 2f",
                                  "Cw6 s1n vss -10f"])
def test_a_garbled_capacitor_line_fails(line):
    with pytest.raises(RawFileError):
        figures(CASE.replace("Cw6 s1n vss 10.5f", line))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(RawFileError, match="no subcircuit"):
        figures(CASE.replace("orcette_core", "other_core"))


def test_main_prints_the_figures_and_fails_on_a_missing_file(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(CASE)
    assert symmetry.main(["symmetry", str(path)]) == 0
    out = capsys.readouterr().out
    assert "# d2p/d2n: Cp 12.00 fF, Cn 11.20 fF, difference +0.80 fF, 6.67 % of the larger" in out
    assert "worst_ratio = 0.8\n" in out
    assert symmetry.main(["symmetry", str(tmp_path / "none.spice")]) == 1
