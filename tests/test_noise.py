# ----------------------------------------------------------------------------
# test_noise.py   noise figure of matched pads at 290 K
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ngspice_run import run_deck
from orcette.noise import noise_figure_db, output_noise_psd
from orcette.rawfile import find_plot, find_vector, read_raw

SPECTRA = "Noise Spectral Density Curves"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    run_deck("pad_noise.sp", folder)
    run_deck("pad_noise_diff.sp", folder)
    return folder


def test_nf_of_a_matched_pad_at_290_k_is_its_loss(runs):
    plots = read_raw(runs / "pad_noise.raw")
    noise, ac = find_plot(plots, SPECTRA), find_plot(plots, "AC Analysis")
    f = find_vector(noise, "frequency")
    np.testing.assert_array_equal(f, find_vector(ac, "frequency").real)
    nf = noise_figure_db(output_noise_psd(noise), [50.0],
                         [find_vector(ac, "v(out)")])
    np.testing.assert_allclose(nf, 6.0, atol=0.05)


def test_nf_of_a_balanced_pad_counts_both_sources(runs):
    noise = find_plot(read_raw(runs / "pad_noise_diff.raw"), SPECTRA)
    h = []
    for leg in ("p", "n"):
        ac = find_plot(read_raw(runs / f"pad_noise_diff_{leg}.raw"),
                       "AC Analysis")
        np.testing.assert_array_equal(find_vector(ac, "frequency").real,
                                      find_vector(noise, "frequency"))
        h.append(find_vector(ac, "v(op)") - find_vector(ac, "v(on)"))
    nf = noise_figure_db(output_noise_psd(noise), [50.0, 50.0], h)
    np.testing.assert_allclose(nf, 10.0, atol=0.05)


def test_the_spectrum_reads_alike_in_v2_per_hz(runs):
    density = find_plot(read_raw(runs / "pad_noise.raw"), SPECTRA)
    squared = read_raw(runs / "pad_noise_sq.raw")[0]
    assert squared.name == SPECTRA + " - (V^2 or A^2)/Hz"
    np.testing.assert_allclose(output_noise_psd(squared),
                               output_noise_psd(density), rtol=1e-12)


def test_nf_of_known_numbers():
    # N_src = 4 k 290 * (50 * 0.25 + 100 * 0.01), N_dut = 3 N_src: F = 4
    n_src = 4 * 1.380649e-23 * 290 * (50 * 0.25 + 100 * 0.01)
    nf = noise_figure_db(3 * n_src, [50, 100], [0.5j, -0.1])
    assert nf == pytest.approx(10 * math.log10(4), abs=1e-12)


@pytest.mark.parametrize("n_dut, r, h, error", [
    (0.0, [50], [0.5], "output noise"),
    (-1e-18, [50], [0.5], "output noise"),
    (math.nan, [50], [0.5], "output noise"),
    (math.inf, [50], [0.5], "output noise"),
    ([1e-18, math.nan], [50], [[0.5, 0.5]], "output noise"),
    (1e-18, [0.0], [0.5], "resistor 0"),
    (1e-18, [50, -50], [0.5, 0.5], "resistor 1"),
    (1e-18, [math.nan], [0.5], "resistor 0"),
    (1e-18, [50], [0.0], "transfer 0"),
    (1e-18, [50], [complex(math.nan, 0)], "transfer 0"),
    (1e-18, [50, 50], [0.5], "one transfer per source"),
    (1e-18, [], [], "one transfer per source"),
])
def test_bad_input_is_refused(n_dut, r, h, error):
    with pytest.raises(ValueError, match=error):
        noise_figure_db(n_dut, r, h)
