# ----------------------------------------------------------------------------
# model.py   cascade model of gain, noise and compression
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.model` in a signoff command bench.

The LNA is five sections in cascade (orcette.sections): the package's
input bonds and pads, the input network (Lg and the gate resistance) and
stages 1 to 3. Each is simulated alone at the corner and at the
corner's trimmed code, with its rails and input bias held at the whole
circuit's operating point. Its differential two-port S at 2.44 GHz comes
from an S-parameter run between 50 ohm ports. Its noise factor F comes
from a second run in which it is driven from the output impedance of the
sections ahead of it and loaded by the input impedance of those after it,
as it is in the whole circuit. Its compression comes from a power sweep in
which the section ahead of it drives it, so that the common-mode even-order
products of that section reach its inputs as they do in the whole circuit;
the stage's gain is its own output over its own input, and each level is
referred to the LNA input power that gives that input swing in small
signal. Then

  S      = S_input ** S_stage1 ** S_stage2 ** S_stage3      (two-ports)
  F      = F_0 + sum_k (F_k - 1) / G_a,k                      (Friis)
  1 / P  = sum_k G_a,k / P_k                                  (compression)

with G_a,k the available gain from the LNA's input to section k's input
and P_k section k's input 1 dB compression point as available power. The
whole circuit's S21 at the same corner and code is the comparison."""

import os
import sys
from pathlib import Path

import numpy as np
import skrf

from . import mixedmode, noise, sections, trim, trimmed
from .post import F0, PORTS, figure, input_p1db, only_plot, tone_amplitude
from .rawfile import RawFileError, find_plot, find_vector, read_raw

ROOT = Path(__file__).resolve().parent.parent
TRAN_STOP = 8e-9        # s, each power of a compression sweep
PERIODS = 8             # tone periods measured at the end of each
COARSE_DBM = (-45.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0, -5.0, 0.0)   # dBm at the LNA input
SMALL_SIGNAL_DB = 0.5   # largest compression allowed between the first two
Z_DIFF = 100.0          # ohm, differential reference of every two-port

# ----------------------------------------------------------------------------
# Two-port equations
# ----------------------------------------------------------------------------


def two_port(s, z0=Z_DIFF, f=F0):
    """A one-frequency skrf two-port from a 2 x 2 S matrix."""
    s = np.asarray(s, dtype=complex).reshape(1, 2, 2)
    return skrf.Network(frequency=skrf.Frequency.from_f([f], unit="Hz"), s=s,
                        z0=z0)


def cascade(networks):
    """The two-ports in cascade, first to last."""
    if not networks:
        raise ValueError("nothing to cascade")
    result = networks[0]
    for net in networks[1:]:
        result = result ** net
    return result


def reflection(z, z0=Z_DIFF):
    return (z - z0) / (z + z0)


def impedance(gamma, z0=Z_DIFF):
    return z0 * (1 + gamma) / (1 - gamma)


def output_reflection(s, gamma_source):
    """Gamma_out = S22 + S12 S21 Gamma_s / (1 - S11 Gamma_s)."""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    return s22 + s12 * s21 * gamma_source / (1 - s11 * gamma_source)


def input_reflection(s, gamma_load):
    """Gamma_in = S11 + S12 S21 Gamma_L / (1 - S22 Gamma_L)."""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    return s11 + s12 * s21 * gamma_load / (1 - s22 * gamma_load)


def available_gain(s, gamma_source):
    """G_a = |S21|^2 (1 - |Gamma_s|^2) / (|1 - S11 Gamma_s|^2 (1 - |Gamma_out|^2))."""
    s11, s21 = s[0, 0], s[1, 0]
    gamma_out = output_reflection(s, gamma_source)
    return float(abs(s21) ** 2 * (1 - abs(gamma_source) ** 2)
                 / (abs(1 - s11 * gamma_source) ** 2
                    * (1 - abs(gamma_out) ** 2)))


def friis(factors, gains):
    """F = F_1 + sum_k (F_k - 1) / (G_1 ... G_k-1), with the noise factors
    F_k and the available gains G_k as ratios, not dB."""
    if len(factors) != len(gains) or not factors:
        raise ValueError(f"{len(factors)} noise factors for {len(gains)} "
                         f"gains")
    total, ahead = 0.0, 1.0
    for k, (f, g) in enumerate(zip(factors, gains)):
        if not (np.isfinite(f) and f >= 1 and np.isfinite(g) and g > 0):
            raise ValueError(f"stage {k}: noise factor {f} or available "
                             f"gain {g} is out of range")
        total += f if k == 0 else (f - 1) / ahead
        ahead *= g
    return total


def compression_cascade(points, gains):
    """Input compression point of a cascade, 1 / P = sum_k G_k-ahead / P_k,
    with each stage's input point P_k (W, None for a linear stage) and its
    available gain G_k as a ratio."""
    if len(points) != len(gains) or not points:
        raise ValueError(f"{len(points)} compression points for "
                         f"{len(gains)} gains")
    inverse, ahead = 0.0, 1.0
    for k, (p, g) in enumerate(zip(points, gains)):
        if p is not None:
            if not (np.isfinite(p) and p > 0):
                raise ValueError(f"stage {k}: compression point {p} W")
            inverse += ahead / p
        if not (np.isfinite(g) and g > 0):
            raise ValueError(f"stage {k}: available gain {g}")
        ahead *= g
    if inverse == 0:
        raise ValueError("no stage compresses")
    return 1 / inverse


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

WHOLE = """\
* orcette model: whole circuit, code {code:05b}b
.include {header}
.temp {temp}
.param vdd = {vdd}
.param code = {code}
.include {netlist}
{benches}
.control
set num_threads=1
op
write whole_op.raw {probes}
sp lin 3 2.43g 2.45g
write whole_sp.raw
.endc
.end
"""

HEAD = """\
* orcette model: {name} alone, {what}
.include {header}
.temp {temp}
.param vdd = {vdd}
.include {netlist}
{section}
* Rails and input bias at the whole circuit's operating point. The die's
* grounds sit behind the package's bonds, whose common-mode drop sets
* stage 3's compression, and the held rails ride on the die's vss as the
* bypass holds them in the whole circuit.
{package}
{bonds}
vvdd   vdd   0     {vdd}
vvreg  vreg  dvss  {vreg:.6f}
vrep   rep   dvss  {rep:.6f}
vvdd3  vdd3  dvss  {vdd3:.6f}
"""

PORTS_DECK = HEAD + """\
vp1    ip    0  dc {bias_p:.6f} ac 1 portnum 1 z0 50
vp2    in    0  dc {bias_n:.6f} ac 0 portnum 2 z0 50
vp3    p3    0  dc 0 ac 0 portnum 3 z0 50
vp4    p4    0  dc 0 ac 0 portnum 4 z0 50
cblk3  p3    op  1u
cblk4  p4    on  1u
xsec   ip in op on dvss dvdd vreg rep vdd3 dvss3  orcette_model_{name}
.control
set num_threads=1
op
sp lin 3 2.43g 2.45g
write {name}_sp.raw
.endc
.end
"""

# The source and load reactances are one L or C each, exact at 2.44 GHz.
# The 1 mH inductors carry the input bias past a series source C and are
# open at 2.44 GHz. The 1 Gohm resistors give the load's inner node a DC
# path where its reactance is a C, or the operating point is singular.
TERMINATIONS = """\
.param emf = 1m
vsp    sp    0  dc {bias_p:.6f} ac 1 sin({bias_p:.6f} {{emf/2}} 2.44g)
vsn    sn    0  dc {bias_n:.6f} ac 0 sin({bias_n:.6f} {{-emf/2}} 2.44g)
rsp    sp    xp  {source_r:.6g}  noisy=0
rsn    sn    xn  {source_r:.6g}  noisy=0
{source_p}
{source_n}
lbp    sp    ip  1m
lbn    sn    in  1m
cblkp  op    yp  1u
cblkn  on    yn  1u
rlp    yp    zp  {load_r:.6g}  noisy=0
rln    yn    zn  {load_r:.6g}  noisy=0
rdcp   zp    0   1g  noisy=0
rdcn   zn    0   1g  noisy=0
{load_p}
{load_n}
"""

NOISE_DECK = HEAD + TERMINATIONS + """\
xsec   ip in op on dvss dvdd vreg rep vdd3 dvss3  orcette_model_{name}
* KLU does not support .noise
.options sparse
.control
set num_threads=1
noise v(op,on) vsp lin 3 2.43g 2.45g
setplot noise1
write {name}_noise.raw
ac lin 3 2.43g 2.45g
let vout = v(op) - v(on)
write {name}_ac_p.raw vout
alter vsp acmag = 0
alter vsn acmag = 1
ac lin 3 2.43g 2.45g
let vout = v(op) - v(on)
write {name}_ac_n.raw vout
.endc
.end
"""

# The section ahead drives the section swept, so that its even-order
# products reach the swept section's inputs in common mode, as in the
# whole circuit. Without them stage 3 read 10 dB too strong.
SWEEP_DECK = HEAD + TERMINATIONS + """\
xdrv   ip in mp mn dvss dvdd vreg rep vdd3 dvss3  orcette_model_{driver}
xsec   mp mn op on dvss dvdd vreg rep vdd3 dvss3  orcette_model_{name}
.control
set num_threads=1
foreach level {levels}
  alterparam emf = $level
  reset
  tran 4p {stop} 0 4p
  let vout = v(op) - v(on)
  let vmid = v(mp) - v(mn)
  let vsrc = v(sp) - v(sn)
  write {name}_tran_{{$level}}.raw vout vmid vsrc
end
.endc
.end
"""


def reactance(name, node, ground, x, f=F0):
    """One L or C of reactance x (ohm) at f between node and ground."""
    if x >= 0:
        return f"l{name} {node} {ground} {max(x, 1e-3) / (2 * np.pi * f):.6g}"
    return f"c{name} {node} {ground} {-1 / (2 * np.pi * f * x):.6g}"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Corner:
    """The run's corner, netlist and folder, from signoff's environment."""

    def __init__(self, folder=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.netlist_text = Path(self.netlist).read_text()
        package = (ROOT / "bench" / "package.sp").read_text()
        self.top_text, self.package_text = sections.packaged(
            (ROOT / "circuit" / "orcette.sp").read_text(), package)
        self.bonds = sections.rail_bonds(package)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        return trim.ngspice(deck)


def probe(net):
    """The whole deck's vector of a net of the top level."""
    outside = ("inp", "inn", "pin_inp", "pin_inn", "outp", "outn")
    return f"v({net})" if net in outside else f"v(xdut.{net})"


def whole_circuit(corner, code):
    """The whole circuit's Sdd at F0 and its DC voltages at every net that
    a section run holds."""
    nets = ["vreg", "rep", "vdd3"] + [n for s in sections.SECTIONS for n in s.inputs]
    corner.run("whole", WHOLE.format(
        header=corner.header, netlist=corner.netlist, temp=corner.temp,
        vdd=corner.vdd, code=code, probes=" ".join(probe(n) for n in nets),
        benches=trim.inlined(ROOT / "bench" / "supplies.sp")
        + trim.inlined(ROOT / "bench" / "ports.sp")))
    op = only_plot(corner.folder / "whole_op.raw")
    volts = {n: float(np.real(find_vector(op, probe(n))[0])) for n in nets}
    return sdd_at_f0(corner.folder / "whole_sp.raw"), volts


def sdd_at_f0(path):
    mm = mixedmode.mixed_mode(mixedmode.network_from_plot(only_plot(path)),
                              **PORTS)
    return mm.dd[mixedmode.frequency_index(mm.f, F0)]


def section_text(corner, index):
    """One section's subcircuits."""
    return sections.section_netlist(corner.netlist_text, corner.top_text, index)


def section_s(corner, index, volts):
    """Sdd at F0 of one section alone between 50 ohm ports."""
    section = sections.SECTIONS[index]
    corner.run(f"{section.name}_sp", PORTS_DECK.format(
        name=section.name, what="S-parameters", header=corner.header,
        package=corner.package_text, bonds=corner.bonds,
        netlist=corner.netlist, temp=corner.temp, vdd=corner.vdd,
        section=section_text(corner, index), vreg=volts["vreg"],
        rep=volts["rep"], vdd3=volts["vdd3"], bias_p=volts[section.inputs[0]],
        bias_n=volts[section.inputs[1]]))
    return sdd_at_f0(corner.folder / f"{section.name}_sp.raw")


def side_impedance(z_diff, what):
    """Half of a differential impedance, one side's share, with a negative
    real part under 5 % of its size taken as zero: a passive bench element
    cannot hold it, and its effect on the section is that small."""
    z = z_diff / 2
    if z.real < 0:
        if abs(z.real) > 0.05 * abs(z):
            raise ValueError(f"{what} {z_diff:.4g} ohm has a negative real "
                             f"part that a passive bench element cannot hold")
        print(f"# {what} {z_diff:.4g} ohm: real part taken as 0")
        z = complex(0, z.imag)
    return z


def terminations(zs, zl, bias):
    """The deck fields of a source zs and a load zl on each side (ohm) and
    the input bias (V) of each side."""
    return dict(bias_p=bias[0], bias_n=bias[1], source_r=max(zs.real, 1e-3),
                source_p=reactance("sp", "xp", "ip", zs.imag),
                source_n=reactance("sn", "xn", "in", zs.imag),
                load_r=max(zl.real, 1e-3),
                load_p=reactance("lp", "zp", "0", zl.imag),
                load_n=reactance("ln", "zn", "0", zl.imag))


def noise_factor_in_cascade(corner, index, volts, source_z, load_z):
    """A section's noise factor, driven from source_z and loaded by load_z
    (differential, ohm) as in the cascade."""
    section = sections.SECTIONS[index]
    zs = side_impedance(source_z, f"{section.name} source")
    zl = side_impedance(load_z, f"{section.name} load")
    fields = terminations(zs, zl, [volts[n] for n in section.inputs])
    corner.run(f"{section.name}_noise", NOISE_DECK.format(
        name=section.name, what="noise in the cascade", header=corner.header,
        package=corner.package_text, bonds=corner.bonds,
        netlist=corner.netlist, temp=corner.temp, vdd=corner.vdd,
        section=section_text(corner, index), vreg=volts["vreg"],
        rep=volts["rep"], vdd3=volts["vdd3"], **fields))
    return noise_factor(corner.folder, section.name, fields["source_r"])


def sweep(corner, index, volts, zs, zl, emfs):
    """Transients of a section driven by the section ahead of it, which is
    driven from zs, with a load zl on each side (ohm), at the EMFs emfs
    (V peak, differential)."""
    section, driver = sections.SECTIONS[index], sections.SECTIONS[index - 1]
    corner.run(f"{section.name}_sweep", SWEEP_DECK.format(
        name=section.name, driver=driver.name,
        what=f"power sweep behind {driver.name}", header=corner.header,
        package=corner.package_text, bonds=corner.bonds,
        netlist=corner.netlist, temp=corner.temp, vdd=corner.vdd,
        section=section_text(corner, index - 1) + section_text(corner, index),
        vreg=volts["vreg"], rep=volts["rep"], vdd3=volts["vdd3"], stop=f"{TRAN_STOP:.6g}",
        levels=" ".join(f"{e:.6g}" for e in emfs),
        **terminations(zs, zl, [volts[n] for n in driver.inputs])))


def compression_point(corner, index, volts, source_z, load_z, ahead_db):
    """A stage's input 1 dB compression point, referred to the LNA's input
    as available power (dBm). The stage is driven by the section ahead of
    it, which is driven from source_z through an available gain ahead_db
    from the LNA's input, and loaded by load_z. The stage's compression is
    that of its own output over its input; the level is the LNA input power
    that would give its input swing in small signal. A coarse sweep is
    followed by two powers inside the step that crosses 1 dB. A stage that
    stays within 1 dB up to the top is given the top as its point, which
    makes the cascade's point a lower bound."""
    name = sections.SECTIONS[index].name
    driver = sections.SECTIONS[index - 1].name
    zs = side_impedance(source_z, f"{driver} source")
    zl = side_impedance(load_z, f"{name} load")
    source_r = max(zs.real, 1e-3)

    def levels_and_ratios(powers):
        emfs = [emf_for(p + ahead_db, 2 * source_r) for p in powers]
        sweep(corner, index, volts, zs, zl, emfs)
        return [tone_amplitudes(corner.folder, name, e) for e in emfs]

    powers = list(COARSE_DBM)
    tones = levels_and_ratios(powers)
    below = np.nonzero(compression_db(powers, tones, index) <= -1)[0]
    if len(below) == 0:
        top = input_levels(powers, tones, index)[-1]
        print(f"# {name}: within 1 dB of small signal up to {top:.2f} dBm at "
              f"the input, taken as its point")
        return top
    if below[0] < 2:
        raise ValueError(f"{name}: the gain falls 1 dB by {powers[below[0]]:g}"
                         f" dBm, too early for the sweep")
    low, high = powers[below[0] - 1], powers[below[0]]
    finer = [low + (high - low) / 3, low + 2 * (high - low) / 3]
    powers += finer
    tones += levels_and_ratios(finer)
    return one_db_point(input_levels(powers, tones, index),
                        stage_gains(tones, index))


def linear_driver(index):
    """Whether the section ahead of section index holds no transistor."""
    return sections.SECTIONS[index - 1].name in sections.LINEAR


def stage_gains(tones, index):
    """A stage's own gain at each level: output over input swing, with the
    EMF as the input of stage 1, whose driver is the linear input network."""
    return [out / (emf if linear_driver(index) else mid) for out, mid, emf in tones]


def input_levels(powers, tones, index):
    """The LNA input power (dBm) that gives each level's input swing of the
    stage in small signal, so the driver's own compression is taken out."""
    if linear_driver(index):
        return list(powers)
    mid = np.array([t[1] / t[2] for t in tones])
    return list(np.asarray(powers) + 20 * np.log10(mid / mid[0]))


def compression_db(powers, tones, index):
    gains = np.array(stage_gains(tones, index))
    return 20 * np.log10(gains / gains[0])


# ----------------------------------------------------------------------------
# Figures of a section's runs
# ----------------------------------------------------------------------------

def noise_factor(folder, name, source_r):
    """F of a section at F0 from its noise and AC runs, with a source
    resistance of source_r on each side held at 290 K."""
    spectrum = find_plot(read_raw(folder / f"{name}_noise.raw"),
                         "Noise Spectral Density Curves")
    k = mixedmode.frequency_index(np.real(find_vector(spectrum, "frequency")), F0)
    n_dut = noise.output_noise_psd(spectrum)[k]
    transfers = []
    for side in ("p", "n"):
        ac = only_plot(folder / f"{name}_ac_{side}.raw")
        j = mixedmode.frequency_index(np.real(find_vector(ac, "frequency")), F0)
        transfers.append(find_vector(ac, "vout")[j])
    nf_db = noise.noise_figure_db(n_dut, [source_r, source_r], transfers)
    return float(10 ** (nf_db / 10))


def tone_amplitudes(folder, name, level):
    """The F0 tone of the output, the stage's input and the EMF over the
    last PERIODS periods of one transient."""
    plot = only_plot(folder / f"{name}_tran_{level:.6g}.raw")
    t = np.real(find_vector(plot, "time"))
    start = t[-1] - PERIODS / F0
    if start < t[-1] / 2:
        raise RawFileError(f"{plot.path}: the run ends at {t[-1]:g} s")
    return tuple(tone_amplitude(t, np.real(find_vector(plot, v)), start, t[-1])
                 for v in ("vout", "vmid", "vsrc"))


def one_db_point(levels_dbm, gains):
    """The level where the gain has fallen 1 dB below its value at the
    lowest level, interpolated in dB between the two levels around it as
    for the whole-circuit sweep (post.input_p1db)."""
    order = np.argsort(levels_dbm)
    p = np.asarray(levels_dbm, dtype=float)[order]
    c = 20 * np.log10(np.asarray(gains, dtype=float)[order] / gains[order[0]])
    if len(p) < 3 or not np.all(np.isfinite(c)):
        raise ValueError("a compression sweep needs three finite gains")
    if c[1] < -SMALL_SIGNAL_DB:
        raise ValueError(f"the sweep starts in compression: {c[1]:.2f} dB at "
                         f"{p[1]:g} dBm against {p[0]:g} dBm")
    if np.all(c > -1):
        raise ValueError(f"the gain never falls by 1 dB up to {p[-1]:g} dBm")
    return input_p1db(p, c)


def emf_for(dbm_level, source_r_diff):
    """Peak differential EMF that a source of real part source_r_diff
    needs to make an available power of dbm_level: P = E^2 / (8 R)."""
    return float(np.sqrt(8 * source_r_diff * 1e-3 * 10 ** (dbm_level / 10)))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = Corner()
    code = trimmed.chosen_code(corner.folder)
    figure("code", code)
    whole, volts = whole_circuit(corner, code)

    names = [s.name for s in sections.SECTIONS]
    parts = [two_port(section_s(corner, k, volts)) for k in range(len(names))]
    lna = cascade(parts).s[0]

    def ahead(k):
        """Output impedance and available gain (dB) of the sections ahead
        of section k, from the 100 ohm source."""
        if k == 0:
            return complex(Z_DIFF), 0.0
        s = cascade(parts[:k]).s[0]
        return (impedance(output_reflection(s, 0)),
                10 * np.log10(available_gain(s, 0)))

    def behind(k):
        """Input impedance of the sections after section k, into 100 ohm."""
        if k == len(parts) - 1:
            return complex(Z_DIFF)
        return impedance(input_reflection(cascade(parts[k + 1:]).s[0], 0))

    # Each section as the cascade drives and loads it
    factors, gains, points = [], [], []
    for k, name in enumerate(names):
        source_z, ahead_db = ahead(k)
        load_z = behind(k)
        gains.append(available_gain(parts[k].s[0], reflection(source_z)))
        factors.append(noise_factor_in_cascade(corner, k, volts, source_z,
                                               load_z))
        if name in sections.LINEAR:
            points.append(None)
            referred = "linear"
        else:
            driver_z, driver_ahead_db = ahead(k - 1)
            at_input = compression_point(corner, k, volts, driver_z, load_z,
                                         driver_ahead_db)
            points.append(1e-3 * 10 ** ((at_input + ahead_db) / 10))
            referred = f"{at_input:.2f} dBm at the LNA input"
        print(f"# {name}: source {source_z:.1f} ohm, load {load_z:.1f} ohm,"
              f" Ga {10 * np.log10(gains[-1]):.2f} dB, NF "
              f"{10 * np.log10(factors[-1]):.2f} dB, input P1dB {referred}")

    # Cascade
    s21_db = 20 * np.log10(abs(lna[1, 0]))
    whole_db = 20 * np.log10(abs(whole[1, 0]))
    print(f"# whole circuit: Sdd21 {whole_db:.3f} dB, Sdd11 "
          f"{20 * np.log10(abs(whole[0, 0])):.2f} dB; model Sdd11 "
          f"{20 * np.log10(abs(lna[0, 0])):.2f} dB")
    figure("s21_db", s21_db)
    figure("whole_s21_db", whole_db)
    figure("s21_error_db", abs(s21_db - whole_db))
    figure("nf_db", 10 * np.log10(friis(factors, gains)))
    figure("ip1db_dbm", dbm(compression_cascade(points, gains)))


if __name__ == "__main__":
    try:
        main()
    except (RawFileError, ValueError, KeyError, OSError) as e:
        print(f"orcette.model: {e}", file=sys.stderr)
        sys.exit(1)
