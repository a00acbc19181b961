# ----------------------------------------------------------------------------
# test_selftrim.py   reading the whole self-trim loop
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from orcette import selftrim, selftrim_corners
from orcette.rawfile import RawFileError


def ends(code, vdd=1.8):
    return {node: vdd * (code >> (4 - k) & 1)
            for k, node in enumerate(selftrim.CODE_NODES)}


@pytest.mark.parametrize("code", [0, 1, 13, 16, 31])
def test_code_reads_from_the_top_bit(code):
    assert selftrim.final_code(ends(code), 1.8) == code


def test_code_at_a_low_supply():
    volts = ends(0b01101, 1.62)
    volts["v(code0)"] = 1.40
    volts["v(code1)"] = 0.30
    assert selftrim.final_code(volts, 1.62) == 0b01101


def test_an_output_between_levels_is_unknown():
    volts = ends(0b10000)
    volts["v(code2)"] = 0.9
    with pytest.raises(RawFileError, match="code2"):
        selftrim.final_code(volts, 1.8)


def square(t, edges, vdd=1.8):
    """A level that toggles at each of edges, starting low."""
    return vdd * (np.searchsorted(edges, t, side="right") % 2)


def test_done_rise_after_the_start():
    t = np.linspace(0, 2e-6, 2001)
    done = square(t, [1.5e-6])
    assert selftrim.done_time(t, done, 1.8, 100e-9) == pytest.approx(1.5e-6, abs=2e-9)


def test_done_high_from_reset_counts_only_when_it_rises_again():
    t = np.linspace(0, 2e-6, 2001)
    done = square(t, [10e-9, 150e-9, 1.2e-6])
    assert selftrim.done_time(t, done, 1.8, 100e-9) == pytest.approx(1.2e-6, abs=2e-9)


def test_done_that_never_rises_after_the_start():
    t = np.linspace(0, 2e-6, 2001)
    assert selftrim.done_time(t, square(t, [10e-9]), 1.8, 100e-9) is None
    assert selftrim.done_time(t, square(t, [10e-9, 150e-9]), 1.8, 100e-9) is None


def test_done_that_falls_again_is_not_done():
    t = np.linspace(0, 2e-6, 2001)
    assert selftrim.done_time(t, square(t, [1.2e-6, 1.5e-6]), 1.8, 100e-9) is None


def test_transient_time_from_rusage():
    text = "binary raw file \"selftrim.raw\"\nTransient analysis time = 612.25\n"
    assert selftrim.transient_seconds(text) == pytest.approx(612.25)
    with pytest.raises(RawFileError):
        selftrim.transient_seconds("tran simulation interrupted\n")


@pytest.mark.parametrize("text, value", [("100n", 100e-9), ("20p", 20e-12),
                                         ("2.5u", 2.5e-6), ("1meg", 1e6), ("4", 4.0)])
def test_spice_numbers(text, value):
    assert selftrim.spice_number(text) == pytest.approx(value)


def test_a_word_is_no_number():
    with pytest.raises(RawFileError):
        selftrim.spice_number("{tclk}")


def test_bench_parameters_are_single_lines():
    text = (selftrim.ROOT / "bench" / "selftrim.sp").read_text()
    assert int(selftrim.parameter(text, "settle_cycles")) > 0
    assert int(selftrim.parameter(text, "chop_cycles")) > 0
    with pytest.raises(RawFileError):
        selftrim.parameter(text, "no_such_parameter")


def test_kit_cell_takes_one_subcircuit():
    text = (".subckt cell_a A X\nX0 A X n1 w=1\n.ends\n"
            ".subckt cell_b A X\nX0 A X n2 w=2\n.ends\n")
    found = selftrim.kit_cell(text, "cell_a")
    assert found == ".subckt cell_a A X\nX0 A X n1 w=1\n.ends\n"
    with pytest.raises(RawFileError):
        selftrim.kit_cell(text, "cell_c")


def test_bench_lists_match_the_wrapper():
    """The bench's bridge lists follow the wrapper's bit order."""
    bench = (selftrim.ROOT / "bench" / "selftrim.sp").read_text()
    wrapper = selftrim.WRAPPER.read_text()
    joined = re.sub(r"\n\+", " ", bench)
    lists = re.search(r"^asearch\s+\[([^\]]*)\]\s+\[([^\]]*)\]", joined, re.M)
    inputs = [n.removeprefix("d_") for n in lists.group(1).split()]
    outputs = [n.removeprefix("d_").replace("code4_n", "~code4") for n in lists.group(2).split()]
    order_in = re.search(r"assign \{([^}]*)\} = in;", wrapper).group(1)
    order_out = re.search(r"assign out = \{([^}]*)\};", wrapper).group(1)
    expand = {"pins": [f"pin{k}" for k in reversed(range(5))],
              "code": [f"code{k}" for k in reversed(range(5))],
              "~code[4]": ["~code4"],
              "code[3:0]": [f"code{k}" for k in reversed(range(4))]}

    def bits(order):
        return [b for name in order.replace(" ", "").split(",")
                for b in expand.get(name, [name])]

    assert inputs == bits(order_in)
    assert outputs == bits(order_out)


def test_point_names():
    assert selftrim_corners.point_name("ss_85C_1v62") == "ss_85C_1v62"
    assert selftrim_corners.point_name("tt_27C_1v80", -40, 1.62) == "tt_n40C_1v62"
    assert selftrim_corners.point_name("tt_27C_1v80", 85, 1.98) == "tt_85C_1v98"
    assert len(selftrim_corners.POINTS) == 7
    assert "tt_27C_1v80" not in selftrim_corners.POINTS


def test_result_line_with_and_without_values_set():
    stdout = ("selftrim tt_27C_1v80 temp=-40.0 vdd=1.62: selftrim_code=13, selftrim_s21_db=16.7\n"
              "row power, met on the schematic: 14.5 mW at tt_27C_1v80\n")
    assert selftrim_corners.result_line(stdout, "tt_27C_1v80") == \
        "selftrim_code=13, selftrim_s21_db=16.7"
    assert selftrim_corners.result_line("selftrim ss_85C_1v62: selftrim_code=12\n",
                                        "ss_85C_1v62") == "selftrim_code=12"
    assert selftrim_corners.result_line("selftrim ss_85C_1v62: a\nselftrim ss_85C_1v62: b\n",
                                        "ss_85C_1v62") is None
    assert selftrim_corners.result_line("", "ss_85C_1v62") is None
