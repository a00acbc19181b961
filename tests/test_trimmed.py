# ----------------------------------------------------------------------------
# test_trimmed.py   bench decks rebuilt at a trimmed code
# ----------------------------------------------------------------------------

import re

import pytest

from orcette import trim, trimmed
from orcette.rawfile import RawFileError


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "/run/header.spice"), ("SIGNOFF_TEMP", "-40"),
                        ("SIGNOFF_VDD", "1.98"), ("SIGNOFF_NETLIST", "/run/cells.spice")):
        monkeypatch.setenv(name, value)
    return tmp_path


@pytest.mark.parametrize("bench", ["sp", "noise", "tran", "p1db", "cmrr", "stress"])
def test_deck_holds_the_code_once_and_no_core_schematic(corner, bench):
    text = trimmed.deck(bench, 13, corner).read_text()
    assert text.splitlines()[0].endswith("code 01101b")
    assert re.findall(r"^\.param code = (\d+)$", text, re.M) == ["13"]
    assert not re.search(r"^\.include\s+\S*orcette_core\.sp", text, re.M)
    assert ".subckt orcette_core " not in text
    assert ".subckt orcette " in text
    assert ".include /run/cells.spice" in text
    assert ".temp -40" in text and ".param vdd = 1.98" in text


def test_inlined_includes_nested_files(tmp_path):
    (tmp_path / "inner.sp").write_text("r1 a b 1k\n.include orcette_core.sp\n")
    (tmp_path / "orcette_core.sp").write_text(".subckt orcette_core a\n.ends\n")
    (tmp_path / "outer.sp").write_text("* title\n.include inner.sp\n.end\n")
    text = trim.inlined(tmp_path / "outer.sp")
    assert "r1 a b 1k" in text
    assert ".subckt orcette_core" not in text
    assert not re.search(r"^\.include", text, re.M)


def test_deck_without_a_code_line_fails(corner, monkeypatch, tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "sp.sp").write_text("* no code here\n.end\n")
    monkeypatch.setattr(trimmed, "ROOT", tmp_path)
    with pytest.raises(RawFileError):
        trimmed.deck("sp", 5, corner)


def test_deck_takes_the_bond_inductance_of_the_run(corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_LBOND", "2n")
    text = trimmed.deck("sp", 5, corner).read_text()
    assert re.findall(r"^\.param lbond = (\S+)$", text, re.M) == ["2n"]


def test_deck_keeps_the_nominal_bond_inductance(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_LBOND", raising=False)
    text = trimmed.deck("sp", 5, corner).read_text()
    assert re.findall(r"^\.param lbond = (\S+)$", text, re.M) == ["1n"]


@pytest.mark.parametrize("bench, nominal", [("tran", "-40"), ("stress", "-22")])
def test_deck_takes_the_tone_level_of_the_run(corner, monkeypatch, bench, nominal):
    monkeypatch.delenv("SIGNOFF_LBOND", raising=False)
    monkeypatch.delenv("SIGNOFF_PIN", raising=False)
    kept = trimmed.deck(bench, 5, corner).read_text()
    assert re.findall(r"^\.param pin += (\S+)$", kept, re.M) == [nominal]
    monkeypatch.setenv("SIGNOFF_PIN", "-25")
    text = trimmed.deck(bench, 5, corner).read_text()
    assert re.findall(r"^\.param pin += (\S+)$", text, re.M) == ["-25"]


def test_the_nominal_bond_comes_from_the_package():
    assert trimmed.nominal("lbond") == "1n"
    with pytest.raises(RawFileError):
        trimmed.nominal("no_such_parameter")


@pytest.mark.parametrize("bench", ["sp", "noise"])
def test_bare_deck_drops_the_detector_and_comparator_only(corner, bench):
    tapped = trimmed.deck(bench, 13, corner).read_text().splitlines()
    bare = trimmed.deck(bench, 13, corner, bare=True).read_text().splitlines()
    changed = [(a, b) for a, b in zip(tapped, bare) if a != b]
    assert len(tapped) == len(bare)
    assert len(changed) == 2
    assert sorted(a.split()[-1] for a, _ in changed) == ["orcette_comparator", "orcette_detector"]
    assert all(b == f"* {a}" for a, b in changed)


def test_bare_deck_fails_without_the_detector(corner, monkeypatch, tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "sp.sp").write_text("* title\n.param code = 16\nxdut a b orcette\n.end\n")
    monkeypatch.setattr(trimmed.trim, "ROOT", tmp_path)
    monkeypatch.setattr(trimmed, "ROOT", tmp_path)
    with pytest.raises(RawFileError):
        trimmed.deck("sp", 13, corner, bare=True)
