..
   ----------------------------------------------------------------------------
   datasheet.rst   Orcette 2.4 GHz differential LNA datasheet
   ----------------------------------------------------------------------------

=====================================================
Orcette: 2.4 GHz fully differential LNA on SKY130
=====================================================

Orcette amplifies 2.40 to 2.48 GHz from a 100 ohm differential source into
the floating 100 ohm input of a mixer on the same die, from 1.62 to 1.98 V
and -40 to 85 C, in a package with bond wires. It gives 16.6 dB of gain at a
noise figure of 3.0 dB and draws 13.7 mW at typical.

Unless a table says otherwise, every figure in this datasheet comes from one
``signoff run signoff/orcette.toml`` of commit d8c5482, which ended SIGNOFF
PASS, called the sign-off run below. In that run every bench holds the
package of section 4, the core is the netlist that Magic extracts from
``build/layout/orcette_core.gds``, and the regulator, the trim DAC and the
inductors are simulated from their schematics. The figures of the circuit
are marked "extracted" for that reason, and the figures of the cascade model
"model". The commits after d8c5482 change the documents and the scripts of
the make targets only.

1. Design
=========

Three differential common-source stages of nfet_01v8 are DC-coupled: the
drains of stages 1 and 2 return through inductors to a regulated rail VREG,
and the gates of stages 2 and 3 sit on the previous drains, so VREG is both
the drain and the gate voltage of the chain. Stage 1 is driven through
3.25 pF MIM capacitors and series gate inductors Lg of 13 nH, its gates are
biased from VREG through 20 kohm high-poly resistors, and each side has a
degeneration inductor Ls of 0.5 nH. Cross-coupled MIMs of 38 fF neutralize
76 % of the stage-1 Cgd and its wiring. Stage 3 drains through Ld3 to vdd3,
which sits 0.2 to 0.3 V below VDD behind 80 ohm of poly resistors, into the
mixer.

VREG is set by a replica: the trim DAC pushes Irep into one diode-connected
stage-1 unit device with a source resistor Rrs, and a two-stage regulator
with a PMOS pass device holds VREG at the replica's gate. Stages 1 and 2
therefore run at the replica's density of 10 uA/um at every corner.

All 13 inductors are lumped models outside the drawn core, L in series with
R = 2 pi 2.44 GHz L / 10, and each carries at most 5.2 mV of DC drop. The
drain tanks are loaded by poly resistors to a loaded Q near 4 at d1 and near
3 at d2. Tanks 1 and 2 resonate just below the band at typical, so that the
high MIM corner, which comes with the high poly corner and the most gain,
detunes them more than the low corner does. Each tail has an inductor for
common-mode rejection, and the stage-3 tail group returns to a ground pin
of its own.

The core (stages, replica, tanks, poly resistors and every MIM) is drawn in
gdstk as two mirror-image halves about one axis, on 320 x 189 um
(60673 um2), and passes DRC in KLayout and Magic and LVS in ``signoff run
signoff/orcette_core.toml``. The stage-1 fingers are contacted at both ends.

2. Changes from the reference design
====================================

Orcette carries the four-stage, DC-coupled, fully differential
common-source LNA of "A 60 GHz fully differential LNA in 90 nm CMOS
technology" (Sections II and III) to SKY130. The changes and their reasons
are listed in the following table.

=============================  ==============================================================
Change                         Reason
=============================  ==============================================================
60 GHz band moved to           The transit frequency of the kit's 1.8 V devices lies far
2.40 to 2.48 GHz               below 60 GHz.
Four stages become three       Three stages reach 15 dB at 2.44 GHz within the 22 mW budget
                               (13.7 mW at typical).
Shielded coplanar lines        A quarter-wave line at 2.44 GHz is about 15 mm long on chip.
become lumped inductors,       The inductors are ports of the drawn core.
Q = 10
Shared 700 mV rail becomes     Each stage keeps the replica's current density, which is
a regulated rail set by a      chosen for noise, across process, supply and temperature.
replica
Series gate inductor Lg        The stage-1 gate capacitance is a few hundred fF, so the input
added                          cannot resonate at 2.44 GHz without it.
Reference current 80 % PTAT,   At a constant current the transconductance of every stage
20 % constant                  falls with temperature, and a wholly PTAT current overcorrects
                               it: the gain at a held code rose 1.0 to 1.6 dB from -40 to
                               85 C.
Tail tanks                     With Q = 10 the common-mode impedance of a bare tail inductor
                               is tied to its DC drop. The tails of stages 2 and 3 are
                               resonated by MIMs, which gives Q times more impedance for the
                               same drop. The stage-1 tail is damped by 25 ohm instead,
                               because a resonated tail there gives the inputs a negative
                               resistance in common mode, and the stage-3 tank is damped too.
=============================  ==============================================================

3. Pins, bias and start-up
==========================

The pins of the top cell ``orcette`` are listed in the following table. The
bonds of each pin are those of the package in section 4.

=================  =========  =====  ==============================================
Pin                Direction  Bonds  Description
=================  =========  =====  ==============================================
inp, inn           input      1      RF input, 100 ohm differential, behind the pad
                                     and ESD diodes, DC-blocked on chip
outp, outn         output     none   RF output on the die at vdd3 through Ld3, into
                                     the mixer's floating 100 ohm input
vdd                supply     4      1.62 to 1.98 V
vss                ground     4      stages 1 and 2, bias, both bypass banks,
                                     substrate
vss3               ground     4      stage-3 tail inductor, tail MIMs and dampers
iref               input      1      20 uA at 27 C pushed into the pin (0.70 V),
                                     16 uA of it PTAT and 4 uA constant
trim3 to trim0     input      1      static trim code, CMOS levels
=================  =========  =====  ==============================================

The reference current rises by +2665 ppm/K, from 16.4 uA at -40 C to
23.1 uA at 85 C. It is mirrored by the 4-bit DAC, which gives
Irep = 120 uA x (40 + code) / 48 at 27 C. The DAC's inverters and switches
are thick-oxide and native devices, since they sit across the whole supply.
The regulator holds VREG at the replica's gate: 0.771 V at tt and the
trimmed code, 0.763 to 0.828 V over the corners, with 22.8 pF of MIM bypass
in the core. The supply is bypassed by 15.2 pF to vss, and vdd3 by 7.6 pF
to vss.

No start-up circuit is needed. The startup bench ramps VDD in 1 us from a
dead circuit at codes 0000b, 1000b and 1111b. VREG settles within 1 % of
the replica's voltage 0.21 to 0.25 us after VDD reaches 90 % and ends within
0.53 mV of it at every corner.

4. Package
==========

Every bench that drives the whole circuit holds ``bench/package.sp``, whose
parts are listed in the following table. The input ports and the supply sit
on the board, the output ports on the die at the mixer.

======================  ==========================================================
Part                    Model
======================  ==========================================================
Bond wire               1 nH in series with 0.1 ohm, one element for each bond, with
                        no coupling between bonds
Bonds                   1 on each input, 4 on each of vdd, vss and vss3, all to the
                        board's ground or supply
Input pad               50 fF from each input to the substrate (vss)
ESD diodes              on each input, diode_pw2nd_05v5 to vss and diode_pd2nw_05v5
                        to vdd, each four stripes of 8 x 1 um (32 um2, 72 um of edge),
                        66 fF together at the input's operating point at tt
======================  ==========================================================

A 1 kV HBM discharge peaks at 0.67 A through 1.5 kohm. The diodes are sized
so that this current is under 10 mA per um of junction edge in forward
conduction to either rail. The discharge itself was not simulated, and the
clamp between the supply and the grounds that a positive discharge to
ground needs is the chip's and is not in the benches. Mutual inductance
between neighbouring bonds would raise each net's inductance, and the
stability row cm_stability_bonds runs every bond at 0.5 and at 2 nH for
that reason.

The stage-3 tail group returns to vss3 so that its common-mode current does
not flow in the bonds of stage 1: with one shared ground the common-mode mu
fell to 0.68 at ss, 85 C ("Orcette design notes", note 21). The stage-3
supply bypass returns to vss, because to vss3 it closed the stage-3 loop on
the die and oscillated near 4.4 GHz (note 22).

5. Electrical characteristics
=============================

The part is trimmed at test (section 8), and the sp, noise, cmrr, tran,
stress and model benches run at the code that the trim search chooses for
the corner. Min and max are taken over the four corners, typical is tt at
27 C and 1.80 V. The CMRR is the least of 30 fixed-seed mismatch samples at
each corner, each trimmed on its own. The characteristics are listed in the
following table.

==============================================  =========  =======  =======  =======  ====  =========
Figure                                          Limit      Min      Typ      Max      Unit  Source
==============================================  =========  =======  =======  =======  ====  =========
Differential S21 at 2.44 GHz                    >= 15      16.39    16.64    16.69    dB    extracted
S21 at the 16 supply and temperature ends       >= 15.5    16.28    16.43    16.91    dB    extracted
Noise figure at 2.44 GHz, ports at 290 K        <= 4.5 tt  2.37     3.00     3.48     dB    extracted
                                                <= 5
Largest Sdd11 over 2.40 to 2.48 GHz             <= -8      -14.27   -13.60   -10.34   dB    extracted
CMRR at 2.44 GHz, least of 30 samples           >= 30      34.46    38.20    39.48    dB    extracted
Gain spread, code held from 27 C                <= 3       0.38     0.38     0.63     dB    extracted
Gain spread at code 1000b (stretch)             <= 3       2.35     2.69     3.05     dB    extracted
Total power                                     <= 22 tt   11.15    13.74    14.49    mW    extracted
Transient gain, -40 dBm tone                    >= 15      16.30    16.54    16.56    dB    extracted
Smallest mu, differential and common mode       >= 1       1.0015   1.0021   1.0031         extracted
Common-mode mu, bonds at 0.5 and 2 nH           >= 1       1.022    1.037    1.166          extracted
Stage-3 peak VDS, -22 dBm at 1.98 V             <= 1.95    1.616    1.713    1.804    V     extracted
Stage-3 peak drain to substrate, same run       <= 1.95    1.620    1.721    1.813    V     extracted
Regulator phase margin                          >= 45      102.9    104.2    104.5    deg   extracted
Regulator gain margin                           >= 10      32.6     33.3     33.8     dB    extracted
Trim DAC loop phase margin                      >= 45      69.7     69.7     71.6     deg   extracted
Trim DAC loop gain margin                       >= 10      12.4     12.5     13.1     dB    extracted
Start-up after VDD reaches 90 %                 <= 10      0.21     0.24     0.25     us    extracted
Largest p/n difference of wiring capacitance    <= 5 %     0.73 fF, 0.59 %, at d1             extracted
                                                or 1 fF
Model S21 at 2.44 GHz                           >= 15      16.40    16.65    16.70    dB    model
Model S21 error against the whole circuit       <= 1       0.0143   0.0143   0.0150   dB    model
Model noise figure at 2.44 GHz                             2.37     3.00     3.48     dB    model
Input 1 dB compression point at 2.44 GHz        >= -25     -28.03   -26.62   -24.77   dBm   model
(stretch)
==============================================  =========  =======  =======  =======  ====  =========

The CMRR row of the specification asks for 20 dB; the 30 dB row is the
project's own. The stretch rows gate nothing: the noise figure meets its
3.5 dB stretch at typical, the -10 dB S11 stretch is met at every corner
(-10.34 dB at ff, -40 C), the 3 dB spread at code 1000b is missed at both
ss corners (3.05 dB), and the -25 dBm compression point is missed at tt,
ss, -40 C and ff, -40 C (section 6). Both misses are listed in
``signoff/pending``.

The figures at each corner are given in the following table.

=============================  ========  ============  ===========  ============
Figure                         tt 27 C   ss -40 C      ss 85 C      ff -40 C
                               1.80 V    1.62 V        1.62 V       1.98 V
=============================  ========  ============  ===========  ============
Trim code                      0100b     0100b         0100b        1011b
S21 (dB)                       16.64     16.69         16.39        16.57
Least S21 at the four ends     16.43     16.39         16.39        16.28
Largest Sdd11 (dB)             -13.60    -14.27        -14.10       -10.34
Noise figure (dB)              3.00      2.53          3.48         2.37
2 Vd1 / Vs (dB)                20.34     19.67         20.08        20.30
Transient gain (dB)            16.54     16.56         16.30        16.43
Power (mW)                     13.74     11.15         14.49        13.55
VREG (V)                       0.771     0.828         0.793        0.763
Stage-3 current a side (mA)    1.35      1.39          1.61         1.11
Stage-3 peak VDS, 1.98 V (V)   1.713     1.644         1.616        1.804
Smallest mu                    1.0021    1.0015        1.0015       1.0031
Lowest mu below 10 GHz         1.0092    1.0068        1.0064       1.0138
Common-mode mu, 0.5 / 2 nH     1.096 /   1.062 /       1.054 /      1.166 /
                               1.037     1.027         1.022        1.049
Least CMRR, 30 samples (dB)    38.20     36.60         39.48        34.46
Model S21 (dB)                 16.65     16.70         16.40        16.59
Model noise figure (dB)        3.00      2.53          3.48         2.37
Input P1dB, model (dBm)        -26.62    -25.74        -24.77       -28.03
=============================  ========  ============  ===========  ============

The smallest mu is reached near 20 GHz in differential mode, where the
outputs are nearly lossless and mu tends to 1 / |Sdd22|, so the lowest
point below 10 GHz is given beside it; it lies at 10 GHz, also in
differential mode. The stage-1 gain row (20 dB at typical) is held at tt
only; at ss, -40 C it is 19.67 dB. The largest inductor drop is 4.34 mV at
tt and 5.13 mV at ss, 85 C, where no row holds it.

The stage-3 drains return to vdd3, which sits below VDD by the stage-3
current through 80 ohm of poly resistors (67 to 94 ohm over the corners).
Because the stage-3 current rises under a strong tone, the drain peak stays
nearly flat with the input level. The stress bench holds a -22 dBm tone,
past the compression point of every corner, at 1.98 V for 250 ns and reads
the last 40 periods. Peak gate to drain is at most 1.28 V and gate to
source 0.97 V. For a few tens of ns after the tone starts, before vdd3
settles, the peak reaches 1.897 V at ff (printed as stage3_vds_onset_v and
held by no row). A scan of every device's terminals at 1.98 V with the
tone, run once outside CI on the schematic at the four corners, found no
1.8 V device above 1.95 V once the DAC's static logic was thick-oxide
("Orcette design notes", note 37).

Stage 3 is sized at VDS = VDD with L = 0.4 um, the shortest length whose
current moves by at most 5 % from 1.62 to 1.98 V at every corner (3.6 % at
typical, 4.3 % at ff, -40 C). At tt stage 1 runs at 1.002 times its
replica-scaled current and stage 2 at 0.969 times. The kit's models have no
gate resistance: the drawn stage-1 fingers are contacted at both ends,
which gives 1.5 ohm a side, and the estimate sits at the top level in
series with Lg because the drawn core can hold no ideal element.

On the extracted core at tt (the sp bench's run of the sign-off run), VREG
is 0.7713 V against 0.7710 V at the replica, vdd3 1.570 V, the outputs
1.566 V, the stage-1 sources 5.2 mV and the stage-3 sources 4.2 mV, and the
die's grounds lie within 0.12 mV of the board's.

6. Compression point
====================

The input 1 dB compression point comes from the model (section 7). Each
stage's compression is found from a transient power sweep at 2.44 GHz in
which the section ahead of it drives it, from the output impedance of the
sections ahead of that one, and the input impedance of the sections after
it loads it. The grounds of every section run reach the bench's ground
through the package's bonds. The stage's gain is its own output swing over
its own input swing, and each power is referred to the LNA input power that
gives that input swing in small signal. The stage points are listed below
as LNA input power.

==================  =================  =================  =================  ==========
Corner              Stage 1 (dBm)      Stage 2 (dBm)      Stage 3 (dBm)      LNA (dBm)
==================  =================  =================  =================  ==========
tt 27 C 1.80 V      -11.85             -11.79             -26.32             -26.62
ss -40 C 1.62 V     -8.81              -9.34              -25.55             -25.74
ss 85 C 1.62 V      -12.26             -12.64             -24.23             -24.77
ff -40 C 1.98 V     -12.06             -11.20             -27.82             -28.03
==================  =================  =================  =================  ==========

Stage 3 sets the point at every corner. Its input swing is the largest of
the chain, and the common-mode even-order currents of stages 2 and 3 flow
through the ground bonds and move its sources with the swing. With the
section grounds held ideal the model read -13.3 dBm at ss, -40 C, and the
whole circuit's gain at that corner rises with the tone instead of falling
when the bonds are taken to 0.01 nH ("Orcette design notes", note 39). The
point misses the -25 dBm stretch row at tt, ss, -40 C and ff, -40 C; the
stretch row gates nothing. "Orcette architecture", section 4 (Budgets),
budgets -27 dBm for this figure, which ff, -40 C misses by 1.0 dB.

The model's point is checked against a transient of the whole circuit in
its package, with the extracted core, outside CI (``make p1db``, run on the
circuit of the sign-off run and finished at commit 356b965). A 2.44 GHz tone
steps from -45 to -19 dBm from the 100 ohm source into the 100 ohm mixer
load, and each step's gain is read over its last 20 periods after the rail
and the gate bias have settled (drift at most 0.027 dB over the last 41 ns
of the steps around the point). The check is run at tt, at ff, -40 C, where
the model's point is lowest, and at ss, 85 C, as listed below.

==================  ======  ==============  ===========  ===========  ==========
Corner              Code    Gain (dB)       Transient    Model        Model -
                                            (dBm)        (dBm)        transient
==================  ======  ==============  ===========  ===========  ==========
tt 27 C 1.80 V      0100b   16.59           -25.16       -26.62       -1.46 dB
ff -40 C 1.98 V     1011b   16.56           -27.08       -28.03       -0.95 dB
ss 85 C 1.62 V      0100b   16.27           -24.18       -24.77       -0.59 dB
==================  ======  ==============  ===========  ===========  ==========

The model lies 0.6 to 1.5 dB below the transient at the three corners. The
cascade formula assumes that the stages compress alike and in phase, and
each section run sees the bond drop of its own currents only, where the
whole circuit's vss carries those of stages 1 and 2 together; the rest of
the difference was not traced further. The transient misses the -25 dBm
stretch row at ff, -40 C only.

7. Cascade model
================

``orcette/model.py`` (the model bench) cuts the whole circuit, top level,
package input and extracted core, at the interstage nets into five
sections: the package's input bonds and pads, the input network (Lg and the
gate resistance), and stages 1, 2 and 3, each with its loads, tanks and
inductors. An element belongs to the section whose nets it touches, and the
inductors are the same lossy L and R networks as in the whole circuit. Each
section runs alone at the corner and trimmed code. Its grounds reach the
bench's ground through the package's supply and ground bonds, and VREG, the
replica node and vdd3 are held at the whole circuit's operating point on
the die's vss:

- an S-parameter run between 50 ohm ports gives its differential two-port
  at 2.44 GHz, and scikit-rf cascades the five;
- a run driven from the output impedance of the sections ahead and loaded
  by the input impedance of those after gives its noise factor, with the
  source resistors held at 290 K;
- a transient power sweep of each stage behind the section ahead of it
  gives its compression (section 6); the package and input sections are
  taken as linear and run in AC only, because the kit's pd2nw diode stops
  ngspice's transient at the sweep's top levels;
- the noise figure is cascaded by Friis's formula with available gains.

The same bench simulates the whole circuit's S21. The model's S21 agrees
with it within 0.015 dB at every corner, and its noise figure with the
noise bench within 0.01 dB. The section figures at tt are listed below.

==========  ======================  ===================  ==========  ==========
Section     Source (ohm)            Load (ohm)           Ga (dB)     NF (dB)
==========  ======================  ===================  ==========  ==========
package     100                     72.4 - j10.9         -0.01       0.01
input       105.0 + j21.9           36.1 - j452.4        -1.49       1.53
stage 1     181.5 + j459.2          21.9 - j877.3        12.43       0.87
stage 2     233.7 + j6.6            2.1 - j203.6         1.08        4.56
stage 3     111.9 + j75.0           100                  6.04        4.29
==========  ======================  ===================  ==========  ==========

At ff, -40 C the stage-2 gates show a small negative resistance to stage 1
(-14.0 ohm against a reactance of 862 ohm), because their Miller feedback
sees an inductive load below resonance. A bench load cannot hold it, so the
stage-1 noise and compression runs there take its real part as zero.

8. Trim
=======

The trim search runs at 27 C and 1.80 V at each process corner. It
simulates S21 at 2.44 GHz at all 16 codes and takes the code whose S21 is
nearest 16.6 dB, the lower of two equally near. A part is trimmed the same
way at test, and the code is held across supply and temperature. At 27 C
and 1.80 V code 2 of every corner lies below 16.04 dB and code 13 above
17.24 dB, and the target sits between. The codes and gains found are listed
below.

==============  ======  ==============  =================  ===============
Process         Code    27 C, 1.80 V    Least of the four  Most of the four
==============  ======  ==============  =================  ===============
tt              0100b   16.64 dB        16.43 dB           16.79 dB
ss              0100b   16.55 dB        16.39 dB           16.91 dB
ff              1011b   16.69 dB        16.28 dB           16.90 dB
==============  ======  ==============  =================  ===============

The last two columns are the four crossings of 1.62 and 1.98 V with -40 and
85 C. The gain moves by -0.30 to +0.31 dB from -40 to 85 C with the code
held. Every process keeps four codes at each end of the range at its
corner. The gain against code at each corner is plotted in section 11, and
``doc/crossings.rst`` gives the codes and ends of every process and passive
corner.

9. Rail regulator
=================

The rail is loaded by stages 1 and 2 like a diode, about 60 mS at DC, with
22.8 pF of MIM bypass. The regulator is an NMOS LVT pair with a PMOS mirror
driving a 3000 um PMOS pass device, compensated by 3 pF and 112 ohm from the
pass gate to the rail, and senses the rail on its own pin. The loop bench
breaks it at that pin by Tian's method at codes 0000b, 1000b and 1111b. At
tt the phase margin is 104.2 deg, the gain margin 33.3 dB, the crossover
3.3 MHz and the DC loop gain 34.9 dB. Over the corners the crossover stays
at or below 3.4 MHz and the DC loop gain at or above 33.5 dB.

The trim DAC holds the drain of its reference copy at the diode's voltage
with a gate amplifier, which is a loop of its own. The loop bench breaks it
at the amplifier's sense input with a second probe at the same three codes.

10. Verification
================

The benches and the figures they print are listed below. Every bench prints
its figures at the four corners, and each holds the package.

==========  ===================================================  ==============================
Bench       Analysis                                             Figures
==========  ===================================================  ==============================
sp          trim search, then four 50 ohm ports, 2.30 to         code, sdd21_db, sdd11_db,
            2.60 GHz every 5 MHz and 0.1 to 20 GHz, outputs      mu_min, mu_cc_min,
            through DC blocks; also at the 16 supply and         mu_below_10g_min
            temperature ends, and with the bonds at 0.5 and
            2 nH
noise       trim search, then .noise from 2.04 to 2.84 GHz,      code, nf_db, stage1_gain_db
            noiseless source resistors and load, 4 k 290 K R
            added from the AC transfer
cmrr        trim search of each mismatch sample, then four       cmrr_db, cmrr_mixer_db
            ports at 2.44 GHz, 30 samples
tran        trim search, then a -40 dBm tone for 30 ns into the  code, gain_db, power_mw, stage
            floating 100 ohm load, with a 20 mV common-mode      ratios, stage-3 current, drops
            kick at 2 ns
stress      trim search, then a -22 dBm tone for 250 ns at       stage3_vds_peak_v,
            1.98 V                                               stage3_vdb_peak_v and the
                                                                 other terminal pairs
loop        Tian's probes at the regulator's sense pin and at    phase_margin_deg,
            the DAC amplifier's sense input, three codes         gain_margin_db,
                                                                 dac_phase_margin_deg,
                                                                 dac_gain_margin_db
startup     1 us supply ramp from a dead circuit, 20 us, three   settle_us, vreg_error_mv
            codes
trim        command: S21 at 2.44 GHz at 27 C over 16 codes,      code, headroom_codes,
            then at the four crossings                           spread_db,
                                                                 spread_untrimmed_db
model       command: trim search, whole-circuit S21, then each   s21_db, nf_db, ip1db_dbm,
            section's S-parameters and noise, and each stage's   s21_error_db
            power sweep behind the section ahead
symmetry    command: sums each signal net's extracted wiring     worst_ff, worst_pct,
            capacitance and compares the p and n nets            worst_ratio
==========  ===================================================  ==============================

The drawn core is judged by ``signoff run signoff/orcette_core.toml`` at tt
and the two extremes: DRC in KLayout and Magic, LVS, extraction, a bias bench
(core_bias, the stage-1 current against 26 replica currents with the rail
held at the replica's gate, 0.970 to 0.999) and the area. The CMRR is the
smaller of two terminations of the same four-port data: the ports, which
load the common mode with 25 ohm, and the floating 100 ohm mixer input,
which does not load it.

Three faults are planted in copies of the project by the sign-off runs, and
each is caught, as listed below.

==================================  ============================================  ==================
Fault                               Slip                                          Caught by
==================================  ============================================  ==================
replica_finger_short                replica drawn one finger short                LVS of the core
neutralization_same_side            stage-1 neutralization plates wired to        lna_stability
                                    their own side, in schematic and layout       (every corner)
source_inductance_decade            source inductors entered as 5 nH a side       model_gain
                                    instead of 0.5 nH                             (every corner)
==================================  ============================================  ==================

With the neutralization plates on their own side, mu falls to -1.59 to
-1.68 at every corner (``signoff run --only faults`` of commit 19b3e5d, the
same circuit). With the source inductors at 5 nH the trim search runs out
of codes at 1111b and the model's S21 falls to 11.6 dB at tt and 9.1 dB at
ff (model bench on a patched copy, outside the sign-off run).

The corner crossings are recorded in ``doc/crossings.rst``: eight process
and passive corners at the four supply and temperature ends, 32 crossings
in all. The regulator, the trim DAC and the inductors are not drawn and are
simulated from their schematics.

11. Plots
=========

The plots below are drawn by ``doc/plots.py`` from the sign-off run, at
tt_27C_1v80 with the extracted core unless the title says otherwise, and
from the drawn core's GDS.

.. image:: sparameters.png
.. image:: noise.png
.. image:: trim.png
.. image:: loop.png
.. image:: startup.png
.. image:: layout.png
