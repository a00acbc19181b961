# ----------------------------------------------------------------------------
# test_logic.py   figures of the trim search testbench
# ----------------------------------------------------------------------------

import pytest

from orcette import logic

PASSED = """\
FAIL at 140.0 ns: idle after reset: code=00000
failures = 1
search_cycles = 213
orcette_search_tb.sv:228: $finish called at 152300000 (1ps)
"""


def test_known_answer():
    assert logic.figures(PASSED) == {"failures": 1, "search_cycles": 213}


@pytest.mark.parametrize("line", ["failures = ", "failures = 2x", "failures = -1",
                                  "failures: 0", "failures = 1.5"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.figures(PASSED.replace("failures = 1", line))


@pytest.mark.parametrize("name", logic.FIGURES)
def test_missing_line_fails(name):
    text = "\n".join(line for line in PASSED.splitlines() if not line.startswith(name))
    with pytest.raises(logic.LogicError):
        logic.figures(text)


def test_repeated_line_fails():
    with pytest.raises(logic.LogicError):
        logic.figures(PASSED + "failures = 0\n")


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module orcette_search_tb;\n  wire w = ;\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", (broken,))
    assert logic.main(["logic", str(tmp_path / "run")]) == 1
