# ----------------------------------------------------------------------------
# test_rawfile.py   raw-file reader against files ngspice writes
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ngspice_run import run_deck
from orcette.rawfile import RawFileError, find_plot, find_vector, read_raw

R, C = 1e3, 1e-12


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    """The folder holding rc.raw (binary) and rc_ascii.raw, each an AC
    plot followed by a transient plot of the same RC low-pass."""
    folder = tmp_path_factory.mktemp("rc")
    run_deck("rc_formats.sp", folder)
    return folder


def test_binary_and_ascii_read_alike(rc):
    binary, ascii_ = read_raw(rc / "rc.raw"), read_raw(rc / "rc_ascii.raw")
    assert [p.name for p in binary] == ["AC Analysis", "Transient Analysis"]
    assert [p.name for p in ascii_] == [p.name for p in binary]
    for b, a in zip(binary, ascii_):
        assert b.names == a.names
        assert b.flags == a.flags
        for vb, va in zip(b.vectors, a.vectors):
            assert vb.dtype == va.dtype
            np.testing.assert_allclose(vb, va, rtol=1e-13, atol=1e-30)


@pytest.mark.parametrize("raw", ["rc.raw", "rc_ascii.raw"])
def test_ac_plot_is_the_rc_lowpass(rc, raw):
    ac = find_plot(read_raw(rc / raw), "AC Analysis")
    assert ac.names == ("frequency", "v(in)", "v(out)", "i(v1)")
    assert ac.is_complex
    f = find_vector(ac, "frequency")
    assert f.dtype == complex and np.all(f.imag == 0)
    np.testing.assert_allclose(f.real, 10 ** np.arange(6, 9.01, 0.2),
                               rtol=1e-12)
    h = find_vector(ac, "v(out)")
    np.testing.assert_allclose(h, 1 / (1 + 2j * math.pi * f.real * R * C),
                               rtol=1e-12)
    np.testing.assert_allclose(find_vector(ac, "i(v1)"), -(1 - h) / R,
                               rtol=1e-9)


@pytest.mark.parametrize("raw", ["rc.raw", "rc_ascii.raw"])
def test_second_plot_is_the_real_step_answer(rc, raw):
    tran = read_raw(rc / raw)[1]
    assert tran.name == "Transient Analysis"
    assert tran.flags == ("real",) and not tran.is_complex
    t, v = find_vector(tran, "time"), find_vector(tran, "v(out)")
    assert t.dtype == float and v.dtype == float
    assert t[0] == 0 and t[-1] == pytest.approx(5e-9, rel=1e-12)
    assert np.all(np.diff(t) > 0)
    np.testing.assert_allclose(v, 1 - np.exp(-t / (R * C)), atol=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="nothere.raw"):
        read_raw(tmp_path / "nothere.raw")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"\n\n")
    with pytest.raises(RawFileError, match="empty.raw.*no plot"):
        read_raw(empty)


def test_missing_plot_or_vector_fails(rc):
    plots = read_raw(rc / "rc.raw")
    with pytest.raises(RawFileError, match="rc.raw.*no plot named 'SP"):
        find_plot(plots, "SP Analysis")
    with pytest.raises(RawFileError, match="rc.raw.*no vector 'v\\(outp\\)"):
        find_vector(plots[0], "v(outp)")


def test_two_plots_of_one_name_fail(rc, tmp_path):
    twice = tmp_path / "twice.raw"
    twice.write_bytes((rc / "rc.raw").read_bytes() * 2)
    plots = read_raw(twice)
    assert len(plots) == 4
    with pytest.raises(RawFileError, match="2 plots are named 'AC"):
        find_plot(plots, "AC Analysis")


# ----------------------------------------------------------------------------
# Damaged files, made from the good ones
# ----------------------------------------------------------------------------

def damaged(tmp_path, data: bytes) -> str:
    path = tmp_path / "damaged.raw"
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("cut", [1, 8, 16 * 4, 500])
def test_truncated_binary_fails(rc, tmp_path, cut):
    good = (rc / "rc.raw").read_bytes()
    with pytest.raises(RawFileError, match="damaged.raw.*truncated"):
        read_raw(damaged(tmp_path, good[:-cut]))


@pytest.mark.parametrize("points", [1, 2])
def test_truncated_ascii_fails(rc, tmp_path, points):
    lines = (rc / "rc_ascii.raw").read_bytes().splitlines(keepends=True)
    kept = lines[:-5 * points]       # a point is 4 values and a blank line
    with pytest.raises(RawFileError, match="damaged.raw.*truncated"):
        read_raw(damaged(tmp_path, b"".join(kept)))


GARBLINGS = {           # what is changed, to what, and the error it makes
    "no_variable_count": (b"No. Variables: 4\n", b"",
                          "no 'No. Variables:' line"),
    "no_point_count": (b"No. Points: 16\n", b"", "no 'No. Points:' line"),
    "no_flags": (b"Flags: complex\n", b"", "no 'Flags:' line"),
    "no_variable_list": (b"Variables:\n", b"",
                         "variable line .* before 'Variables:'"),
    "no_data_mark": (None, b"", "no 'Binary:' or 'Values:' line after the "
                                "4 variables"),
    "non_numeric_count": (b"No. Points: 16\n", b"No. Points: sixteen\n",
                          "'No. Points: sixteen' is not a count"),
    "negative_count": (b"No. Points: 16\n", b"No. Points: -16\n",
                       "'No. Points: -16' is not a count"),
    "one_variable_more": (b"No. Variables: 4\n", b"No. Variables: 5\n",
                          "says 5 variables but lists 4"),
    "one_variable_fewer": (b"No. Variables: 4\n", b"No. Variables: 3\n",
                           "says 3 variables but lists 4"),
    "a_variable_dropped": (b"\t3\ti(v1)\tcurrent\n", b"",
                           "says 4 variables but lists 3"),
    "an_unknown_line": (b"Flags: complex\n", b"Flags: complex\nFoo: 1\n",
                        "unexpected header line 'Foo: 1'"),
}


@pytest.mark.parametrize("what", GARBLINGS)
@pytest.mark.parametrize("raw, mark", [("rc.raw", b"Binary:\n"),
                                       ("rc_ascii.raw", b"Values:\n")],
                         ids=["binary", "ascii"])
def test_garbled_header_fails(rc, tmp_path, raw, mark, what):
    old, new, error = GARBLINGS[what]
    old = old or mark
    good = (rc / raw).read_bytes()
    assert good.count(old) >= 1
    with pytest.raises(RawFileError, match="damaged.raw.*" + error):
        read_raw(damaged(tmp_path, good.replace(old, new, 1)))


def test_nan_in_binary_fails(rc, tmp_path):
    data = bytearray((rc / "rc.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    at = start + (1 * 4 + 2) * 16            # point 1, v(out), real part
    data[at:at + 8] = np.array([np.nan], "<f8").tobytes()
    with pytest.raises(RawFileError, match="damaged.raw.*'v\\(out\\)'.*"
                                           "non-finite.*point 1"):
        read_raw(damaged(tmp_path, bytes(data)))


def test_nan_in_ascii_fails(rc, tmp_path):
    lines = (rc / "rc_ascii.raw").read_bytes().splitlines(keepends=True)
    first = lines.index(b"Values:\n") + 1
    line = first + 5 + 2                     # point 1, v(out)
    lines[line] = b"\tnan,0.000000000000000e+00\n"
    with pytest.raises(RawFileError, match="damaged.raw.*'v\\(out\\)'.*"
                                           "non-finite.*point 1"):
        read_raw(damaged(tmp_path, b"".join(lines)))


def test_empty_plot_fails(rc, tmp_path):
    text = (rc / "rc_ascii.raw").read_bytes()
    header = text[:text.index(b"Values:\n") + len(b"Values:\n")]
    empty = header.replace(b"No. Points: 16\n", b"No. Points: 0\n")
    with pytest.raises(RawFileError, match="damaged.raw.*empty plot"):
        read_raw(damaged(tmp_path, empty))
