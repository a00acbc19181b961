# ----------------------------------------------------------------------------
# noise.py   noise figure from ngspice .noise and .ac
# ----------------------------------------------------------------------------
"""Noise figure of a two-port from an ngspice `.noise` run in which the
source resistors and the load are noiseless (`noisy=0`), so that the
output noise is the device's alone, and the source noise is added back
from the AC transfer:

  F  = 1 + N_dut / N_src
  N_src = 4 k T0 sum_i R_i |H_i|^2,   T0 = 290 K

N_dut is the output noise power spectral density (V^2/Hz) and H_i the
voltage transfer from a voltage in series with source resistor R_i to
the output.
"""

import numpy as np

from .rawfile import Plot, RawFileError, find_vector

K_BOLTZMANN = 1.380649e-23     # J/K
T0 = 290.0                     # K


def noise_figure_db(n_dut, resistances, transfers) -> np.ndarray:
    """10 log10(F) at each frequency; n_dut in V^2/Hz, one R_i (ohm) and
    one transfer H_i (V/V, over the same frequencies) per source."""
    n_dut = np.asarray(n_dut, dtype=float)
    r = [float(x) for x in resistances]
    h = [np.asarray(x, dtype=complex) for x in transfers]
    if not r or len(r) != len(h):
        raise ValueError(f"one transfer per source resistor: {len(r)} "
                         f"resistors, {len(h)} transfers")
    if not np.all(np.isfinite(n_dut)) or np.any(n_dut <= 0):
        raise ValueError("the device output noise must be finite and "
                         "positive")
    for i, (ri, hi) in enumerate(zip(r, h)):
        if not np.isfinite(ri) or ri <= 0:
            raise ValueError(f"source resistor {i} is {ri} ohm, not "
                             f"finite and positive")
        if not np.all(np.isfinite(hi)) or np.any(abs(hi) == 0):
            raise ValueError(f"transfer {i} from the source to the output "
                             f"is zero or not finite")
    n_src = 4 * K_BOLTZMANN * T0 * sum(ri * abs(hi) ** 2
                                       for ri, hi in zip(r, h))
    return 10 * np.log10(1 + n_dut / n_src)


def output_noise_psd(plot: Plot) -> np.ndarray:
    """onoise_spectrum of an ngspice noise-spectrum plot as V^2/Hz: ngspice
    writes V/sqrt(Hz) (type voltage-density) unless sqrnoise is set
    (type voltage^2-density)."""
    psd = find_vector(plot, "onoise_spectrum")
    kind = plot.kinds[plot.names.index("onoise_spectrum")]
    if kind == "voltage-density":
        return psd ** 2
    if kind == "voltage^2-density":
        return psd
    raise RawFileError(f"{plot.path}: plot '{plot.name}': onoise_spectrum "
                       f"is of type '{kind}', not an output voltage noise")
