# ----------------------------------------------------------------------------
# mixedmode.py   S-parameters, mixed-mode two-ports, mu, CMRR
# ----------------------------------------------------------------------------
"""S-parameters of an ngspice `.sp` run and the mixed-mode figures.

ngspice makes a V source with `portnum N z0 50` port N and writes the
vector s_i_j, the wave out of port i over the wave into port j.

A differential amplifier is a four-port: in+, in-, out+, out-. With
a_d = (a_+ - a_-)/sqrt2 and a_c = (a_+ + a_-)/sqrt2 at each pair of
50 ohm ports, the mixed-mode waves see 100 ohm (differential) and
25 ohm (common mode), and the four-port splits into the two-ports Sdd,
Scc and the mode conversions Sdc (differential out of a common-mode
drive) and Scd. Port 1 of each two-port is the input pair, port 2 the
output pair, so Sdd[:, 1, 0] is Sdd21.
"""

import re
from typing import NamedTuple

import numpy as np
import skrf

from .rawfile import Plot, RawFileError, find_vector
from .worst import worst

SP_NAME = re.compile(r"s_([0-9]+)_([0-9]+)")
SAME_FREQUENCY = 1e-6      # relative distance taken as one frequency


class MixedMode(NamedTuple):
    """Mixed-mode two-ports over frequency, each an array (points, 2, 2)."""

    f: np.ndarray          # Hz
    dd: np.ndarray
    cc: np.ndarray
    dc: np.ndarray
    cd: np.ndarray


def network_from_plot(plot: Plot, z0: float = 50.0) -> skrf.Network:
    """The N-port whose S[:, i-1, j-1] is the vector s_i_j of plot."""
    where = f"{plot.path}: plot '{plot.name}'"
    pairs = {}
    for name in plot.names:
        m = SP_NAME.fullmatch(name)
        if m:
            ij = int(m[1]), int(m[2])
            if ij in pairs or min(ij) < 1:
                raise RawFileError(f"{where}: vector '{name}' names port "
                                   f"pair {ij} again or a port below 1")
            pairs[ij] = name
    if not pairs:
        raise RawFileError(f"{where}: no s_i_j vectors")
    n = max(max(ij) for ij in pairs)
    missing = [f"s_{i}_{j}" for i in range(1, n + 1)
               for j in range(1, n + 1) if (i, j) not in pairs]
    if missing:
        raise RawFileError(f"{where}: lacks {', '.join(missing)} for a "
                           f"{n}-port")

    f = find_vector(plot, "frequency")
    if np.any(np.imag(f) != 0) or np.any(np.real(f) <= 0) or \
            np.any(np.diff(np.real(f)) <= 0):
        raise RawFileError(f"{where}: frequency is not real, positive and "
                           f"rising")
    s = np.empty((len(f), n, n), complex)
    for (i, j), name in pairs.items():
        s[:, i - 1, j - 1] = find_vector(plot, name)
    return skrf.Network(frequency=skrf.Frequency.from_f(np.real(f), unit="Hz"),
                        s=s, z0=z0)


def mixed_mode(net: skrf.Network, inp: int, inn: int, outp: int,
               outn: int) -> MixedMode:
    """Sdd, Scc, Sdc, Scd of a four-port whose single-ended ports (counted
    from 1, as ngspice's portnum) are in+, in-, out+ and out-."""
    order = [inp, inn, outp, outn]
    if net.nports != 4 or sorted(order) != [1, 2, 3, 4]:
        raise ValueError(f"mixed mode needs a four-port and each of its "
                         f"ports 1 to 4 named once; got a {net.nports}-port "
                         f"and in+ {inp}, in- {inn}, out+ {outp}, out- {outn}")
    z0 = net.z0
    if np.any(z0 != z0[0, 0]) or np.imag(z0[0, 0]) != 0 or \
            np.real(z0[0, 0]) <= 0:
        raise ValueError("mixed mode needs one real reference impedance "
                         "at every port")
    z = np.real(z0[0, 0])

    # skrf pairs ports (0, 1) and (2, 3), the first of each pair positive,
    # and orders the result d_in, d_out, c_in, c_out.
    k = [p - 1 for p in order]
    se = skrf.Network(frequency=net.frequency, s=net.s[:, k][:, :, k], z0=z)
    se.se2gmm(p=2, z0_mm=np.array([2 * z, 2 * z, z / 2, z / 2]))
    s = se.s
    return MixedMode(f=net.f.copy(), dd=s[:, 0:2, 0:2], cc=s[:, 2:4, 2:4],
                     dc=s[:, 0:2, 2:4], cd=s[:, 2:4, 0:2])


def mu(s: np.ndarray) -> np.ndarray:
    """mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|), with
    Delta = S11 S22 - S12 S21, of a two-port s over frequency."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        m = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11))
                                   + abs(s12 * s21))
    if not np.all(np.isfinite(m)):
        raise ValueError("mu is not finite at some frequency")
    return m


def mu_min(mm: MixedMode) -> float:
    """The smaller mu of Sdd and Scc over all frequencies."""
    value, _ = worst({"differential": mu(mm.dd).min(),
                      "common mode": mu(mm.cc).min()}, "smallest")
    return value


def mu_min_below(mm: MixedMode, f_max: float) -> tuple[float, float]:
    """The smaller mu of Sdd and Scc at the frequencies below f_max, and
    the frequency where it falls."""
    below = mm.f < f_max
    if not np.any(below):
        raise ValueError(f"no frequency of the data lies below {f_max:g} Hz")
    best = None
    for s in (mm.dd, mm.cc):
        m = mu(s[below])
        k = int(np.argmin(m))
        if best is None or m[k] < best[0]:
            best = (float(m[k]), float(mm.f[below][k]))
    return best


def cmrr_db(mm: MixedMode, f0: float) -> float:
    """|Sdd21| over the larger of |Scc21| and |Sdc21| at f0, in dB."""
    i = frequency_index(mm.f, f0)
    differential = abs(mm.dd[i, 1, 0])
    common = max(abs(mm.cc[i, 1, 0]), abs(mm.dc[i, 1, 0]))
    if not (0 < differential < np.inf and 0 < common < np.inf):
        raise ValueError(f"CMRR at {f0:g} Hz is undefined: |Sdd21| is "
                         f"{differential}, the larger of |Scc21| and "
                         f"|Sdc21| {common}")
    return float(20 * np.log10(differential / common))


def sdd11_max_db(mm: MixedMode, f_lo: float = 2.40e9,
                 f_hi: float = 2.48e9) -> float:
    """The largest |Sdd11| from f_lo to f_hi, in dB: over the points in
    the band and, interpolated, at both band edges."""
    f = mm.f
    if np.any(np.diff(f) <= 0):
        raise ValueError("the frequencies are not rising")
    if not (f[0] <= f_lo * (1 + SAME_FREQUENCY) and
            f[-1] >= f_hi * (1 - SAME_FREQUENCY) and f_lo < f_hi):
        raise ValueError(f"the data ({f[0]:g} to {f[-1]:g} Hz) does not "
                         f"cover the band {f_lo:g} to {f_hi:g} Hz")
    s11 = abs(mm.dd[:, 0, 0])
    inside = (f >= f_lo) & (f <= f_hi)
    edges = np.interp([f_lo, f_hi], f, s11)
    largest = max(np.max(edges), np.max(s11[inside], initial=0.0))
    if largest <= 0 or not np.isfinite(largest):
        raise ValueError(f"|Sdd11| over the band is {largest}")
    return float(20 * np.log10(largest))


def frequency_index(f: np.ndarray, f0: float) -> int:
    """The index of the point of f at f0."""
    i = int(np.argmin(abs(f - f0)))
    if abs(f[i] - f0) > SAME_FREQUENCY * abs(f0):
        raise ValueError(f"{f0:g} Hz is not a point of the data; the "
                         f"nearest is {f[i]:g} Hz")
    return i


def terminated_gains(net: skrf.Network, load_y: np.ndarray, inp: int,
                     inn: int, outp: int, outn: int, source_ohm=50.0):
    """Voltage gains of a four-port driven from source_ohm on each input and
    loaded by the two-port admittance load_y (2 x 2, siemens) across out+
    and out-: 2 Vod / Esd for a differential drive, 2 Voc / Esc and
    Vod / Esc for a common-mode drive. With a 50 ohm load to ground on
    each output these are Sdd21, Scc21 and Sdc21."""
    k = [p - 1 for p in (inp, inn, outp, outn)]
    y = net.y[:, k][:, :, k]
    a = y.copy()
    a[:, 0, 0] += 1 / source_ohm
    a[:, 1, 1] += 1 / source_ohm
    a[:, 2:4, 2:4] += np.asarray(load_y)
    drives = np.array([[0.5, -0.5, 0, 0], [1.0, 1.0, 0, 0]]).T / source_ohm
    v = np.linalg.solve(a, np.broadcast_to(drives, (len(a), 4, 2)))
    vod, voc = v[:, 2] - v[:, 3], (v[:, 2] + v[:, 3]) / 2
    return 2 * vod[:, 0], 2 * voc[:, 1], vod[:, 1]


def cmrr_floating_load_db(net: skrf.Network, load_ohm: float, f0: float,
                          inp: int, inn: int, outp: int, outn: int) -> float:
    """CMRR at f0, in dB, with one floating resistor of load_ohm across the
    outputs (a mixer input), which does not load the common mode."""
    g = 1 / load_ohm
    dd, cc, dc = terminated_gains(net, np.array([[g, -g], [-g, g]]),
                                  inp, inn, outp, outn)
    i = frequency_index(net.f, f0)
    differential = abs(dd[i])
    common = max(abs(cc[i]), abs(dc[i]))
    if not (0 < differential < np.inf and 0 < common < np.inf):
        raise ValueError(f"CMRR at {f0:g} Hz with the floating load is "
                         f"undefined")
    return float(20 * np.log10(differential / common))
