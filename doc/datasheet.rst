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
noise figure of 3.0 dB and draws 14.6 mW at typical.

Unless a table says otherwise, every figure in this datasheet comes from one
``signoff run signoff/orcette.toml`` of commit f731bb0, which ended SIGNOFF
PASS, called the sign-off run below. In that run every bench holds the
package of section 4, the core is the netlist that Magic extracts from
``build/layout/orcette_core.gds``, and the regulator, the trim DAC and the
inductors are simulated from their schematics. The figures of the circuit
are marked "extracted" for that reason, and the figures of the cascade model
"model". The same commit passes ``signoff run signoff/orcette_core.toml``
(DRC, LVS, extraction, the core's own rows and its planted fault).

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
mixer. The outputs are also loaded by 300 ohm a side to vdd3, which damps
their common mode.

VREG is set by a replica of four stage-1 units (nfet_01v8, w=48, nf=24),
drawn as one island on the axis of the stage-1 array with a dummy at each
end. The trim DAC pushes Irep into the diode-connected replica through a
source resistor Rrs of twelve poly units (11.5 ohm), and a two-stage
regulator with a PMOS pass device holds VREG at the replica's gate. Stages 1
and 2 therefore run at the replica's density, near 10 uA/um, at every
corner.

All 13 inductors are lumped models outside the drawn core, L in series with
R = 2 pi 2.44 GHz L / 10, and each carries at most 5.2 mV of DC drop. The
drain tanks are loaded by poly resistors to a loaded Q near 4 at d1 and near
3 at d2. Tanks 1 and 2 resonate just below the band at typical, so that the
high MIM corner, which comes with the high poly corner and the most gain,
detunes them more than the low corner does. Each tail has an inductor for
common-mode rejection, and the stage-3 tail group returns to a ground pin
of its own.

The core (stages, replica, tanks, poly resistors and every MIM) is drawn in
gdstk as two mirror-image halves about one axis, on 320 x 190 um
(60926 um2), and passes DRC in KLayout and Magic and LVS in ``signoff run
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
                               (14.6 mW at typical).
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
trim4 to trim0     input      1      static 5-bit trim code, CMOS levels, untrimmed
                                     midscale 10000b
=================  =========  =====  ==============================================

The reference current rises by +2665 ppm/K, from 16.4 uA at -40 C to
23.1 uA at 85 C. It is mirrored by the 5-bit DAC, which gives
Irep = 10 uA x (32 + code) at 27 C, 320 to 630 uA over codes 0 to 31. Every
10 uA unit is a pfet of w=20 and l=1 on its own line, so that each draws its
own mismatch. The midscale code 10000b draws the current that 1000b drew in
the 4-bit DAC that this one replaced. The DAC's inverters and switches are
thick-oxide and native devices, since they sit across the whole supply. The
regulator holds VREG at the replica's gate: 0.773 V at tt and the trimmed
code, 0.764 to 0.829 V over the corners, with 22.8 pF of MIM bypass in the
core. The supply is bypassed by 15.2 pF to vss behind 3.6 ohm of poly, and
vdd3 by 7.6 pF of bare MIM to vss.

The error of VREG against the gate voltage that stage 1 needs was budgeted
from mismatch runs of each block alone at tt, 30 seeds each. The replica
against stage 1 gives 1.69 mV sigma, the regulator 0.82 mV and the DAC
mirrors 1.12 mV (1.49 % of Irep), 2.19 mV in root sum. S21 moves about 0.2
dB per mV of VREG, so three sigma is +-1.3 dB of S21, which the trim takes
up (section 8).

No start-up circuit is needed. The startup bench ramps VDD in 1 us from a
dead circuit at codes 00000b, 10000b and 11111b. VREG settles within 1 % of
the replica's voltage 0.36 to 2.09 us after VDD reaches 90 %, the slowest
at ss, -40 C, and ends within 0.45 mV of it at every corner.

4. Package
==========

Every bench that drives the whole circuit holds ``bench/package.sp``, whose
parts are listed in the following table. The input ports and the supply sit
on the board, the output ports on the die at the mixer unless a row says
otherwise.

======================  ==========================================================
Part                    Model
======================  ==========================================================
Bond wire               1 nH in series with 0.1 ohm, one element for each bond,
                        uncoupled. The stability rows also run 0.5 and 3 nH.
Bonds                   1 on each input, 4 on each of vdd, vss and vss3, all to the
                        board's ground or supply
Input pad               50 fF from each input to the substrate (vss)
ESD diodes              on each input, diode_pw2nd_05v5 to vss and diode_pd2nw_05v5
                        to vdd, each four stripes of 8 x 1 um (32 um2, 72 um of edge),
                        66 fF together at the input's operating point at tt
======================  ==========================================================

The supply and ground bonds leave one die edge at 100 um pitch in the order
given in the following table.

=====  ======  =====  ======  =====  ======
Bond   Pin     Bond   Pin     Bond   Pin
=====  ======  =====  ======  =====  ======
1      vss3    5      vdd     9      vdd
2      vss3    6      vss     10     vss
3      vdd     7      vdd     11     vss3
4      vss     8      vss     12     vss3
=====  ======  =====  ======  =====  ======

Bonds 1 mm long at 100 um pitch couple by k = 0.49, 0.35 and 0.28 at one,
two and three pitches. Four bonds of one net carry current the same way, so
each acts as 1 nH (1 + sum of k), 2.1 to 2.3 nH. The rows
cm_stability_bonds and cm_stability_die_ground therefore run every bond at
3 nH and at 0.5 nH, with the output ports on the board's ground and on the
die's vss. With K elements coupling the four bonds of each net in the bench
(a check outside CI, on the design before the replica and DAC changes),
common-mode mu is 1.032 at ss, 85 C, against 1.018 for uncoupled 3 nH bonds.
Each vdd bond lies next to a vss bond, whose return current flows the other
way, and their coupling lowers the supply loop's inductance.

A ripple on the board's vdd, ahead of the bonds, reaches the output common
mode at -5.73 dB or less over 0.1 to 20 GHz (row supply_ripple), with the
peak at 1.84 to 1.89 GHz. Without the 3.6 ohm in front of it, the supply
bank rang with the bonds near 1.7 GHz and the output common mode rose 6.3 dB
over the board's ripple ("Orcette design notes", note 46). The vdd3 bank
stays bare, because with Ld3 it is the output's common-mode trap at 2.44
GHz, and a resistor in series with it lowered the least CMRR at ff to 26.5
dB (note 48).

A 1 kV HBM discharge peaks at 0.67 A through 1.5 kohm. The diodes are sized
so that this current is under 10 mA per um of junction edge in forward
conduction to either rail. The discharge itself was not simulated, and the
clamp between the supply and the grounds that a positive discharge to
ground needs is the chip's and is not in the benches.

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
each corner, each trimmed on its own, and the other rows on those samples
are given in section 8. The characteristics are listed in the following
table.

==============================================  =========  =======  =======  =======  ====  =========
Figure                                          Limit      Min      Typ      Max      Unit  Source
==============================================  =========  =======  =======  =======  ====  =========
Differential S21 at 2.44 GHz                    >= 15      16.42    16.63    16.72    dB    extracted
S21 at the 16 supply and temperature ends       >= 15.5    16.24    16.43    16.95    dB    extracted
Noise figure at 2.44 GHz, ports at 290 K        <= 4.5 tt  2.35     2.97     3.45     dB    extracted
                                                <= 5
Largest Sdd11 over 2.40 to 2.48 GHz             <= -8      -14.21   -13.65   -10.39   dB    extracted
CMRR at 2.44 GHz, least of 30 samples           >= 30      33.35    36.85    39.89    dB    extracted
Gain spread, code held from 27 C                <= 3       0.35     0.35     0.73     dB    extracted
Gain spread at code 10000b (stretch)            <= 3       2.08     2.08     3.03     dB    extracted
Total power                                     <= 22 tt   11.76    14.56    15.34    mW    extracted
Transient gain, -40 dBm tone                    >= 15      16.32    16.52    16.58    dB    extracted
Output common mode after a 20 mV kick           <= 1       0.66     0.73     0.99     mV    extracted
Smallest mu, differential and common mode       >= 1       1.0018   1.0026   1.0039         extracted
Common-mode mu, bonds at 0.5 and 3 nH           >= 1       1.019    1.024    1.273          extracted
Same, output ports on the die's vss             >= 1       1.097    1.147    1.254          extracted
Gain from board vdd to output common mode       <= 0       -6.82    -6.19    -5.73    dB    extracted
Stage-3 peak VDS, -22 dBm at 1.98 V             <= 1.95    1.604    1.702    1.793    V     extracted
Stage-3 peak drain to substrate, same run       <= 1.95    1.608    1.711    1.801    V     extracted
Regulator phase margin                          >= 45      96.7     99.0     100.2    deg   extracted
Regulator gain margin                           >= 10      22.8     23.4     23.7     dB    extracted
Trim DAC loop phase margin                      >= 45      66.8     67.1     68.7     deg   extracted
Trim DAC loop gain margin                       >= 10      11.5     11.5     11.9     dB    extracted
Start-up after VDD reaches 90 %                 <= 10      0.36     0.57     2.09     us    extracted
Largest p/n wiring capacitance difference       <= 5 %              0.72              fF    extracted
                                                or 1 fF
Model S21 at 2.44 GHz                           >= 15      16.43    16.64    16.73    dB    model
Model S21 error against the whole circuit       <= 1       0.0152   0.0152   0.0161   dB    model
Model noise figure at 2.44 GHz                             2.35     2.97     3.45     dB    model
Input 1 dB compression point (stretch)          >= -25     -28.09   -26.71   -24.90   dBm   model
==============================================  =========  =======  =======  =======  ====  =========

The largest p/n difference of wiring capacitance is at d1, 0.59 % of the
net, from the symmetry bench at tt. The CMRR row of the specification asks
for 20 dB, and the 30 dB row is the project's own. The stretch rows gate
nothing. The noise figure meets its 3.5 dB stretch at typical, and the -10
dB S11 stretch is met at every corner (-10.39 dB at ff, -40 C). The 3 dB
spread at code 10000b is missed at ff, -40 C (3.03 dB), and the -25 dBm
compression point is missed at tt, ss, -40 C and ff, -40 C (section 6).
These misses, and that of the held-code row of section 8, are listed in
``signoff/pending``.

The figures at each corner are given in the following table.

=============================  ========  ============  ===========  ============
Figure                         tt 27 C   ss -40 C      ss 85 C      ff -40 C
                               1.80 V    1.62 V        1.62 V       1.98 V
=============================  ========  ============  ===========  ============
Trim code                      01101b    01101b        01101b       10100b
S21 (dB)                       16.63     16.72         16.42        16.51
Least S21 at the four ends     16.43     16.42         16.42        16.24
Largest Sdd11 (dB)             -13.65    -14.21        -14.03       -10.39
Noise figure (dB)              2.97      2.51          3.45         2.35
2 Vd1 / Vs (dB)                20.43     19.78         20.18        20.37
Transient gain (dB)            16.52     16.58         16.32        16.36
Power (mW)                     14.56     11.76         15.34        14.39
VREG (V)                       0.773     0.829         0.794        0.764
Stage-3 current a side (mA)    1.37      1.41          1.63         1.13
Stage-3 peak VDS, 1.98 V (V)   1.702     1.628         1.604        1.793
Smallest mu                    1.0026    1.0019        1.0018       1.0039
Lowest mu below 10 GHz         1.0115    1.0084        1.0080       1.0173
Common-mode mu, 0.5 / 3 nH     1.175 /   1.127 /       1.114 /      1.273 /
                               1.024     1.021         1.019        1.032
Same, ports on the die's vss   1.147 /   1.104 /       1.097 /      1.220 /
                               1.181     1.140         1.144        1.254
Supply ripple gain (dB)        -6.19     -6.82         -6.75        -5.73
Least CMRR, 30 samples (dB)    36.85     39.27         39.89        33.35
Model S21 (dB)                 16.64     16.73         16.43        16.53
Model noise figure (dB)        2.97      2.50          3.45         2.35
Input P1dB, model (dBm)        -26.71    -25.88        -24.90       -28.09
=============================  ========  ============  ===========  ============

The smallest mu is reached at the top of the sweep, near 20 GHz, in
differential mode, where the outputs are nearly lossless and mu tends to
1 / abs(Sdd22). The lowest point below 10 GHz is therefore given beside it,
and it lies at 10 GHz. The stage-1 gain row (20 dB at typical) is held at tt
only, and at ss, -40 C the figure is 19.78 dB. The largest inductor drop is
4.42 mV at tt and 5.19 mV at ss, 85 C, where no row holds it.

The stage-3 drains return to vdd3, which sits below VDD by the stage-3
current through 80 ohm of poly resistors (67 to 94 ohm over the corners).
Because the stage-3 current rises under a strong tone, the drain peak stays
nearly flat with the input level. The stress bench holds a -22 dBm tone,
past the compression point of every corner, at 1.98 V for 250 ns and reads
the last 40 periods. Peak gate to drain is at most 1.27 V and gate to
source 0.98 V. For a few tens of ns after the tone starts, before vdd3
settles, the peak reaches 1.906 V at ff (printed as stage3_vds_onset_v and
held by no row). Section 10 gives every device's voltages under a 0 dBm
tone.

Stage 3 is sized at VDS = VDD with L = 0.4 um, the shortest length whose
current moves by at most 5 % from 1.62 to 1.98 V at every corner (3.5 % at
typical, 4.2 % at ff, -40 C). At tt stage 1 runs at 0.996 times its
replica-scaled current and stage 2 at 0.962 times. The kit's models have no
gate resistance: the drawn stage-1 fingers are contacted at both ends,
which gives 1.5 ohm a side, and the estimate sits at the top level in
series with Lg because the drawn core can hold no ideal element.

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
tt 27 C 1.80 V      -12.03             -12.03             -26.41             -26.71
ss -40 C 1.62 V     -9.00              -9.59              -25.68             -25.88
ss 85 C 1.62 V      -12.44             -12.90             -24.35             -24.90
ff -40 C 1.98 V     -12.24             -11.39             -27.88             -28.09
==================  =================  =================  =================  ==========

Stage 3 sets the point at every corner. Its input swing is the largest of
the chain, and the common-mode even-order currents of stages 2 and 3 flow
through the ground bonds and move its sources with the swing. With the
section grounds held ideal the model read -13.3 dBm at ss, -40 C, and the
whole circuit's gain at that corner rises with the tone instead of falling
when the bonds are taken to 0.01 nH ("Orcette design notes", note 39). The
point misses the -25 dBm stretch row at tt, ss, -40 C and ff, -40 C, and
the stretch row gates nothing. "Orcette architecture", section 4 (Budgets),
budgets -27 dBm for this figure, which ff, -40 C misses by 1.1 dB.

The model's point was checked against a transient of the whole circuit in
its package, with the extracted core, outside CI (``make p1db``). That check
was run on the design of commit d8c5482, with the one-unit replica, the
4-bit DAC and the supply bank without its damping resistors, and was not
run again on the present design. Its codes and its model column are
therefore those of d8c5482. A 2.44 GHz tone steps from -45 to -19 dBm from
the 100 ohm source into the 100 ohm mixer load, and each step's gain is
read over its last 20 periods after the rail and the gate bias have settled
(drift at most 0.027 dB over the last 41 ns of the steps around the point).
The check was run at tt, at ff, -40 C, where the model's point is lowest,
and at ss, 85 C, as listed below.

==================  ======  ==============  ===========  ===========  ==========
Corner, d8c5482     Code    Gain (dB)       Transient    Model        Model -
                                            (dBm)        (dBm)        transient
==================  ======  ==============  ===========  ===========  ==========
tt 27 C 1.80 V      0100b   16.59           -25.16       -26.62       -1.46 dB
ff -40 C 1.98 V     1011b   16.56           -27.08       -28.03       -0.95 dB
ss 85 C 1.62 V      0100b   16.27           -24.18       -24.77       -0.59 dB
==================  ======  ==============  ===========  ===========  ==========

On that design the model lay 0.6 to 1.5 dB below the transient at the three
corners. The cascade formula assumes that the stages compress alike and in
phase, and each section run sees the bond drop of its own currents only,
where the whole circuit's vss carries those of stages 1 and 2 together. The
rest of the difference was not traced further. The transient missed the
-25 dBm stretch row at ff, -40 C only.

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
the die's vss. The figures are found as follows:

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
with it within 0.017 dB at every corner, and its noise figure with the
noise bench within 0.01 dB. The section figures at tt are listed below.

==========  ======================  ===================  ==========  ==========
Section     Source (ohm)            Load (ohm)           Ga (dB)     NF (dB)
==========  ======================  ===================  ==========  ==========
package     100                     72.5 - j11.1         -0.01       0.01
input       105.0 + j21.9           36.3 - j453.2        -1.49       1.53
stage 1     181.9 + j459.7          21.8 - j875.1        12.51       0.86
stage 2     233.5 + j7.6            2.0 - j203.8         1.19        4.51
stage 3     111.9 + j74.9           100                  5.56        4.32
==========  ======================  ===================  ==========  ==========

At ff, -40 C the stage-2 gates show a small negative resistance to stage 1
(-14.3 ohm against a reactance of 860 ohm), because their Miller feedback
sees an inductive load below resonance. A bench load cannot hold it, so the
stage-1 noise and compression runs there take its real part as zero.

8. Trim
=======

The trim search runs at 27 C and 1.80 V at each process corner, in one
ngspice session. It finds the code by successive approximation over the
five bits. Starting from the top bit, each sp run sets one bit, which is
kept while S21 at 2.44 GHz stays at or below the 16.6 dB target. The code
taken is the nearer to the target of the last code kept and the one above
it. A search takes at most six runs. A part is trimmed the same way at
test, and the code is held across supply and temperature. The trim bench
also sweeps all 32 codes and checks that the search picks the code nearest
the target (row trim_search), which it does at every corner.

At 27 C and 1.80 V the sweep runs from 11.7 dB at code 00000b to 21.0 dB at
11111b at tt, from 11.7 to 20.9 dB at ss and from 9.4 to 19.2 dB at ff. Each
code adds 0.26 to 0.31 dB near the codes chosen. The codes and gains found
are listed below.

==============  ======  ==============  =================  ===============
Process         Code    27 C, 1.80 V    Least of the four  Most of the four
==============  ======  ==============  =================  ===============
tt              01101b  16.63 dB        16.43 dB           16.77 dB
ss              01101b  16.58 dB        16.42 dB           16.95 dB
ff              10100b  16.62 dB        16.24 dB           16.82 dB
==============  ======  ==============  =================  ===============

The last two columns are the four crossings of 1.62 and 1.98 V with -40 and
85 C. The gain moves by -0.34 to +0.38 dB from -40 to 85 C with the code
held. At its corner, tt and ss keep 13 codes and ff keeps 11 codes to the
nearer end of the range (row trim_headroom). The gain against code at each
corner is plotted in section 13.

Each of the 30 mismatch samples of the cmrr bench at each corner is trimmed
by the same search before its CMRR is read. The rows on those samples are
listed in the following table as the range over the samples at each corner.
S21 is read at 27 C and 1.80 V, so the two ss corners share their codes and
gains.

================================  ============  ==============  ==============  ==============  ==============
Row                               Limit         tt 27 C         ss -40 C        ss 85 C         ff -40 C
                                                1.80 V          1.62 V          1.62 V          1.98 V
================================  ============  ==============  ==============  ==============  ==============
Code chosen                                     10 to 17        11 to 17        11 to 17        17 to 25
S21 at the chosen code (dB)       16.1 to 17.1  16.45 to 16.74  16.46 to 16.75  16.46 to 16.75  16.47 to 16.72
Codes left, least                 >= 1          10              11              11              6
VREG against replica gate (mV)    -3 to 3       -1.68 to 2.66   -1.84 to 2.66   -1.75 to 2.58   -1.72 to 2.81
S21 at code 10000b (dB, stretch)  15.1 to 18.1  16.32 to 18.24  16.31 to 18.14  16.31 to 18.14  14.22 to 16.31
================================  ============  ==============  ==============  ==============  ==============

Over the 120 samples the trimmed S21 lies between 16.454 and 16.746 dB,
within 0.15 dB of the target, and at least 6 codes are left at either
end. The last row is a stretch row that prints the spread the trim
takes up. It is missed by 17 of the 120 samples, 14 of them at ff, where
code 10000b gives 15.50 dB without mismatch. ``doc/crossings.rst`` gives the
codes and ends of every process and passive corner, from ``make crossings``
on the design of commit d8c5482 with its 4-bit DAC, which was not run again
on the present design.

9. Rail regulator
=================

The rail is loaded by stages 1 and 2 like a diode, about 60 mS at DC, with
22.8 pF of MIM bypass. The regulator is an NMOS LVT pair (80/4, nf=8) with a
PMOS mirror (80/1, nf=16) driving a PMOS pass device of eight instances
(4000 um). It is compensated by 2 x 1 pF of MIM and a 146 ohm nulling
resistor from the pass gate to the rail, and senses the rail on its own
pin. The pair and the mirror are sized for an offset of about 1 mV sigma.
The loop bench breaks the loop at the sense pin by Tian's method at codes
00000b, 10000b and 11111b, and each figure below is the worst of the three.
At tt the phase margin is 99.0 deg, the gain margin 23.4 dB, the crossover
3.8 MHz and the DC loop gain 45.4 dB. Over the corners the crossover stays
at or below 4.1 MHz and the DC loop gain at or above 41.8 dB.

The trim DAC holds the drain of its reference copy at the diode's voltage
with a gate amplifier, which is a loop of its own. The loop bench breaks it
at the amplifier's sense input with a second probe at the same three codes.
Over the corners its phase margin is 66.8 to 68.7 deg, its gain margin 11.5
to 11.9 dB and its crossover 0.62 to 0.79 MHz.

10. Overload
============

The overload test drives the whole circuit in its package, with the core
extracted by Magic, from the 100 ohm differential source at 2.44 GHz into
the 100 ohm mixer load (``make overload``, outside CI). A -40 dBm probe
runs for 60 ns. A 0 dBm tone then holds for 200 ns, with 5 ns ramps at each
end, and the probe runs on to 700 ns. Every MOSFET of the simulated netlist
is checked, and the largest voltage between each pair of its terminals is
compared with the 1.95 V rating of the 1.8 V devices. The probe gain before
the tone is read over 40 periods. After the tone it is read in 20-period
windows, one period apart. The recovery time runs from the end of the down
ramp until every later window is within 0.5 dB of the gain before. Each
corner runs at its trimmed code.

The kit's pw2nd diode model steps its sidewall charge as an input goes
0.1 V below vss, which stops ngspice 45's transient. The bench therefore
sets cjsw to zero on the four input diodes and puts their sidewall
capacitance back as linear capacitors (2.2 fF for pw2nd, 4.6 fF for pd2nw,
"Orcette design notes", note 51). The other benches keep the kit's models.

The figures of one run of ``make overload`` at commit e2dcd10, whose
circuit is that of the sign-off run, are listed in the following table.

==================================================  =============  =============
Figure                                              ff -40 C       ss 85 C
                                                    1.98 V         1.62 V
==================================================  =============  =============
Trim code                                           10100b         01101b
Probe gain before the tone (dB)                     16.41          16.34
Gain under the 0 dBm tone (dB)                      4.47           0.95
Highest 1.8 V voltage, stage-1 gate to drain (V)    2.282          2.106
Stage-1 drain to source (V)                         2.021          1.849
Stage-3 drain to source (V)                         2.140          1.638
1.8 V devices above 1.95 V                          372 of 612     156 of 612
Input pin below vss (V)                             0.200          0.231
Peak forward current of the pw2nd diodes            0.2 pA         14 nA
VREG overshoot after the tone (mV)                  194            200
Highest probe gain after the tone (dB)              37.83          31.68
Recovery within 0.5 dB (ns)                         322            304
==================================================  =============  =============

A 0 dBm tone exceeds the rating of the stage-1 pair at both corners,
between gate and drain, for as long as it lasts. The input match steps the
source up about 2.2 times at the gates, and the gate rises as the drain
falls (1.78 V at -3 dBm, "Orcette design notes", note 52). At ff, -40 C,
1.98 V the stage-1 drain to source and the stage-3 drain also exceed it. The
stage-3 drain does so as a tone starts, because the outputs idle close to
the rating and the drains swing above it until vdd3 falls with the rising
stage-3 current. The stress bench of the sign-off run puts that onset peak
at 1.906 V for -22 dBm, and stress runs on the design of commit 8309f8a gave
2.062 V at -10 dBm and 1.976 V at -16 dBm. Both ratings are listed as open
items in ``signoff/pending``.

The input pins stay within 0.24 V of vss and well below vdd, and the pd2nw
diodes never conduct forward, so the ESD diodes stay off. After the tone
VREG rises about 200 mV as the regulator's load falls. The gain of stages 2
and 3 then exceeds its normal value by up to 21.4 dB, and it returns within
0.5 dB in 304 to 322 ns as the rail loop settles.

11. Self-trim
=============

The part can set its own trim code from a calibration tone at its operating
temperature and supply, so that no RF measurement is needed at test and
the gain does not drift with temperature at a held code. Two matched
detector chains compare the tone at the input pads with the tone at the
outputs behind a capacitive divider whose ratio is the trim target, and a
comparator tells the search logic whether the gain is above or below it.
Because both chains see the same tone, the result does not depend on its
level.

11.1 Procedure
--------------

With ``mode`` high, a rising edge of ``start`` (synchronised by two flops)
starts a successive approximation over the five DAC bits from trim4 down.
A wake phase lets the detector and comparator come up from standby, and
then each bit is one chopped comparison in four phases. The phase lengths
are parameters of ``rtl/orcette_search.sv`` and are listed in the
following table, at the 50 MHz clock for which the logic is timed.

=========================  ======  ====  ====  =====  ==================================================
Phase                      Cycles  az    swap  latch  Purpose
=========================  ======  ====  ====  =====  ==================================================
Wake                       8       1     0     0      before the first bit only, the detector outputs
                                                      and the comparator's reset level leave standby
Settle (phase A)           32      1     0     0      rail, gain and detectors settle at the trial code;
                                                      the comparator stores phase A
Hold                       1       0     0     0      the comparator holds before the chains move
Chop (phase B)             8       0     1     0      detector chains exchanged between the taps
Decide                     1       0     1     1      the comparator latches; the bit is kept when q = 0
=========================  ======  ====  ====  =====  ==================================================

A search takes 221 cycles from the start edge to done (4.42 us at
50 MHz): 3 for the synchroniser, 8 to wake and 42 for each bit. The
settle phase is long because the DAC's mirror gate, kicked by the cascode
switching, recovers in about 500 ns after an MSB step. After the last bit ``en``
falls, the detector and comparator turn off, and ``done`` rises. A start
edge during a search restarts it from the top. With ``mode`` low the DAC
takes ``trim4`` to ``trim0`` from the pins and ``done`` is high.

11.2 Pins
---------

The self-trim adds the pins below. All are 1.8 V CMOS.

=========  =========  =================================================================
Pin        Direction  Description
=========  =========  =================================================================
clk        in         search and comparator clock, 50 MHz or slower
rst_n      in         asynchronous reset, low active, released on a clock edge
mode       in         1: the search's code; 0: the code on trim4 to trim0
start      in         rising edge starts the search; hold it high at least 2 cycles
done       out        high while the code holds; low from the third edge after start
=========  =========  =================================================================

Inside the macro the logic drives the analog top level ``orcette`` on
``trim4`` to ``trim0`` (the DAC code), ``en``, ``az``, ``swap`` and
``latch``, and reads ``q``.

11.3 Calibration tone
---------------------

The tone is differential at 2.44 GHz, from -45 to -30 dBm at the input, and
its level need not be known. Rows run at -40 dBm, and at -45 and -30 dBm
with nominal devices (row selftrim_error_levels). These runs take the
tone's voltages at the taps from an AC run of the whole circuit, so they
do not see the LNA's own compression, whose input 1 dB point lies between
-28.1 and -24.9 dBm (section 6): at -30 dBm the loop will trim the
compressed gain and land up to a few tenths of a dB high. Keep the tone at
or below -35 dBm where that matters.

11.4 Detector and comparator
----------------------------

The input tap sums the pad voltage and the stage-1 source voltage of the
same side. The pad voltage alone is the incident wave times 1 + S11, which
moves with the input match from corner to corner. The source voltage moves
the other way, so the balance follows the incident wave more closely
(design note 63). Each pad carries a series branch of 34 unit MIM plates
(2 x 2 um) and each source one of 14. Each output carries two branches of
24 units: 3 and 2 series plates, and in shunt 18 and 19 MIM units and a
pfet gate of about three units (1.5 x 2 um) held in inversion from vdd.
The input match moves with the MIM corner, and the gate units do not, so
on the high MIM corner the output branches divide less as the pads read
high (design note 64). Every branch has its own lvt switch. The balance is
the plate ratio 48 / 5 = 9.6 (19.6 dB) from the weighted input sum
(34 pad + 14 source) / 48 to the output. The
switches (``swap``) put chain A on the input tap and chain B on the output
tap, or the reverse. They sit at ground behind ten coupling plates for
each chain input, so every switch sees the whole supply as overdrive.
Each chain amplifies by about 10 in two resistor-loaded stages and drives
a pair of nfet_01v8 square-law devices in weak inversion into 240 kohm and
0.1 pF. With ``en`` low every switch is open and every bias is off.

The comparator has four resistor-loaded stages, each behind a pair of
0.5 pF storage capacitors that ``az`` resets, and a latch clocked by
``latch`` and held until the next decision. The comparison is the change of
``det_b - det_a`` from phase A to phase B, which is twice the tap
difference. The detectors' offsets and the comparator's stage offsets are
stored in phase A and cancel, and the chains' gain mismatch cancels because
each chain sees both taps.
The latch's own offset is not stored. It is divided by the gain of the
four stages ahead of it, which matters most at ss, 85 C, where the detected
power is least (design note 64).

11.5 Offset budget
------------------

ngspice's transient is silent, so the budget below holds offsets and
mismatch only. The search through simulated decisions (``decisions``
bench) runs, at each code that the search tries, an AC run of the whole
circuit with the detector on, then one chopped decision of the detector
pair and comparator alone with the kit's mismatch, driven with the tone at
the six taps. The error of a search is the sum of three parts:

- where the balance lands in S21 at the corner, which follows the input
  match. In AC runs of the whole circuit at the four corners and the four
  ends of tt (outside the sign-off, commit 3c93b1c's tap) it lands within
  -0.15 to +0.02 dB of tt, and 0.27 dB above the target at tt;
- the code step, 0.25 to 0.35 dB: the search keeps the largest code whose
  gain is below the balance, so the code found lies up to one step below
  the landing point;
- the offset left by the chop and the auto-zero. The latch's own offset
  is divided by the gain of the four comparator stages. In the
  ``signoff sim`` of the decisions bench on commit d793375 (extracted core,
  the other blocks from their schematics) a dB of gain error moves the
  latch input by a median of 535 mV at tt, 271 mV at ss, -40 C, 57 mV at
  ss, 85 C and 2.25 V at ff. Of the decisions of the 30 samples, one at
  tt and three at ss, 85 C went against the sign of the latch input. The
  landing points of the samples spread with a standard deviation of
  0.13 dB at ss, 85 C and under 0.05 dB elsewhere.

The decision noise was estimated outside the sign-off from .noise of
det_a - det_b with the detector pair and comparator alone, weighted by the
180 ns between the phase A and phase B samples, plus the kT/C of the
0.5 pF storage capacitors (91 uV a side). The detectors' flicker noise
dominates. Its standard deviation, as a gain error of one decision, is
listed below; it sets the tone level at which a search can be trusted. It
was estimated on the circuit of commit 44532b1, before the tap, bias and
comparator changes of design notes 60, 63 and 64, and was not rerun.

=================  ========  ========  ========
Corner             -45 dBm   -40 dBm   -30 dBm
=================  ========  ========  ========
tt, 27 C           0.89 dB   0.28 dB   0.03 dB
ss, 85 C           2.8 dB    0.88 dB   0.09 dB
ss, -40 C          3.2 dB    1.0 dB    0.10 dB
ff, -40 C          0.20 dB   0.07 dB   0.01 dB
=================  ========  ========  ========

With one chopped comparison a bit the search is therefore reliable only
near -30 dBm at the ss corners. More comparisons a bit, or more detected
power, would be needed to use the low end of the tone range; this is an
open item (``selftrim_noise``).

11.6 Cost in normal use
-----------------------

With ``en`` low the detector and comparator draw 0.0036 uA at tt, 27 C,
0.0001 to 0.0084 uA at the other corners, and 0.104 uA at tt, 85 C, 1.98 V
(decisions bench in the sign-off run of the clean-clone CI run of commit
5804608; 0.76 uA at ff, 85 C, 1.98 V on commit 1d4cdb5, not rerun). Against
the same circuit without them, at the trimmed code, the taps change S21 by
-0.039 to +0.018 dB, Sdd11 by -0.024 to +0.078 dB and NF by -0.001 dB over
the four corners (tap bench, same CI run). With ``en`` high the pair and
comparator draw 0.60 mA at tt in one decision deck (decisions bench,
commit d793375) and 0.45 mA at ss, 85 C; 1.04 mA at ff, -40 C, 1.98 V was
read on commit 1d4cdb5 with three comparator stages and not rerun.

11.7 Results
------------

The figures below come from the runs named after each table (extracted
core, the other blocks from their schematics).

=============================================  ==========================  =====================
Figure                                         Value                       Row
=============================================  ==========================  =====================
S21 error, 30 samples at tt, -40 dBm           -0.09 to +0.23 dB           selftrim_error
S21 error, 30 samples at ss, -40 C             -0.18 to +0.14 dB           selftrim_error
S21 error, 30 samples at ss, 85 C              -0.32 to +0.49 dB           selftrim_error
S21 error, 30 samples at ff, -40 C             +0.05 to +0.35 dB           selftrim_error
S21 error at -45 and -30 dBm, four corners     +0.02 to +0.20 dB           selftrim_error_levels
S21 error at the four ends of tt, -40 dBm      -0.03 to +0.17 dB           selftrim_error_ends
S21 error, whole loop at tt, -40 dBm           +0.32 dB (01110b)           selftrim_loop
Off current, four corners, nominal             0.0001 to 0.0084 uA         selftrim_off_current
Search length                                  221 cycles, 4.42 us         search_checks
=============================================  ==========================  =====================

The decision rows come from a ``signoff sim`` of the decisions bench on
commit d793375, and the whole loop at tt from a ``signoff sim`` of the
selftrim bench on the same commit. The sign-off run of the clean-clone CI
run of commit 5804608 (SIGNOFF PASS) gave the same figures. Every row is
met. The sample furthest
out, at ss, 85 C, lies 0.014 dB inside the window. The 30 samples at ss,
85 C spread with a standard deviation of 0.20 dB, against 0.09 dB at the
other corners, since the detected power there is least (section 11.5).
The nominal devices land 0.02 to 0.20 dB above the target at every tone
level. The balance sits about half a code step above the target, so the
code found lies at most a step below it. The whole loop at tt finds
01110b, one code above the pin search's 01101b.

``make selftrim`` ran the whole loop at the other corners and the ends of
tt on commit d793375 (extracted core, the other blocks from their
schematics; seven points side by side, each on one thread):

==============  ======  ========  ==========  ==============
Point           Code    S21 (dB)  Error (dB)  Offset (codes)
==============  ======  ========  ==========  ==============
ss, -40 C       01111b  17.29     +0.69       +2
ss, 85 C        10000b  17.23     +0.63       +2
ff, -40 C       10101b  16.80     +0.20       +1
tt, -40 C 1.62  01111b  17.04     +0.44       +1
tt, -40 C 1.98  01110b  16.99     +0.39       +1
tt, 85 C 1.62   01110b  16.86     +0.26       +1
tt, 85 C 1.98   01110b  17.07     +0.47       +2
==============  ======  ========  ==========  ==============

Both ss points miss the 0.5 dB window, and every point lands one or two
codes above the pin search, more than the decisions bench predicts. The
loop bench runs 16 settle and 4 chop cycles against the logic's 32 and 8,
to keep its run near 30 minutes, and after an MSB step the rail takes
about 500 ns to settle (review row E3), so the loop trims a gain that is
still rising. With the logic's 32 settle cycles (``signoff sim`` of the
selftrim bench with ``--at settle_cycles=32``, same commit, 4 chop cycles)
the loop at ss, -40 C finds 01110b, +0.39 dB, within the window, and at tt
01110b, +0.32 dB, as with 16, and at tt, -40 C, 1.98 V 01110b, +0.39 dB.
At the other five points the run reached the bench's 45-minute stop; this
is an open item (``selftrim_corners``).

The search logic synthesises to 2227 um2 of sky130hd cells on an 80 x 80 um
block. Routed by OpenROAD-flow-scripts with a 5 % derate at 50 MHz, its
worst setup and hold slacks are 3.27 and 0.19 ns at the slow view (ss,
-40 C, 1.60 V) and 4.61 and 0.096 ns at the fast view (ff, -40 C, 1.95 V),
with no DRC or antenna violation (search_flow bench in the sign-off run of
the clean-clone CI run of commit 5804608). The routed block with the wake phase (``signoff sim``
of the search_flow bench) is shown below.

.. image:: search_layout.png
   :width: 40%

12. Verification
================

The benches and the figures they print are listed below. Every bench prints
its figures at the four corners, and each holds the package.

==========  ===================================================  ==============================
Bench       Analysis                                             Figures
==========  ===================================================  ==============================
sp          trim search, then four 50 ohm ports, 2.30 to         code, vreg_v, sdd21_db,
            2.60 GHz every 5 MHz and 0.1 to 20 GHz, outputs      sdd11_db, sdd22_db, scc21_db,
            through DC blocks, and a ripple on the board's vdd   mu_min, mu_cc_min,
            over 0.1 to 20 GHz; also at the 16 supply and        mu_below_10g_min,
            temperature ends, and with the bonds at 0.5 and      ripple_cm_db, ripple_cm_ghz
            3 nH and the output ports on either ground
            (outref)
noise       trim search, then .noise from 2.04 to 2.84 GHz,      code, nf_db, stage1_gain_db
            noiseless source resistors and load, 4 k 290 K R
            added from the AC transfer
cmrr        trim search of each mismatch sample, then four       cmrr_db, cmrr_mixer_db,
            ports at 2.44 GHz and the operating point, 30        trimmed_s21_db,
            samples                                              headroom_codes,
                                                                 vreg_error_mv, held_s21_db
tran        trim search, then a -40 dBm tone for 30 ns into the  code, gain_db, power_mw, stage
            floating 100 ohm load, with a 20 mV common-mode      ratios, stage3_ma,
            kick at 2 ns                                         cm_residue_mv,
                                                                 inductor_drop_mv
stress      trim search, then a -22 dBm tone for 250 ns at       stage3_vds_peak_v,
            1.98 V                                               stage3_vdb_peak_v,
                                                                 stage3_vds_onset_v and the
                                                                 other terminal pairs
loop        Tian's probes at the regulator's sense pin and at    phase_margin_deg,
            the DAC amplifier's sense input, three codes         gain_margin_db,
                                                                 crossover_mhz, dc_gain_db,
                                                                 dac_phase_margin_deg,
                                                                 dac_gain_margin_db
startup     1 us supply ramp from a dead circuit, 20 us, three   settle_us, vreg_error_mv
            codes
trim        command: successive approximation at 27 C, a sweep   code, search_miss_codes,
            of all 32 codes, then the chosen code at the four    headroom_codes, spread_db,
            crossings                                            spread_untrimmed_db
model       command: trim search, whole-circuit S21, then each   s21_db, nf_db, ip1db_dbm,
            section's S-parameters and noise, and each stage's   s21_error_db
            power sweep behind the section ahead
symmetry    command: sums each signal net's extracted wiring     worst_ff, worst_pct,
            capacitance and compares the p and n nets            worst_ratio
==========  ===================================================  ==============================

The rows on the mismatch samples (trimmed_s21, trim_codes_left, rail_offset
and the stretch row held_code_spread) read the cmrr bench, and trim_search
reads the trim bench. The rows cm_stability_bonds, cm_stability_die_ground
and supply_ripple read the sp bench.

The drawn core is judged by ``signoff run signoff/orcette_core.toml`` at tt
and the two extremes: DRC in KLayout and Magic, LVS, extraction, a bias
bench (core_bias, the stage-1 current against 26/4 replica currents with the
rail held at the replica's gate, 0.970 to 0.999) and the area. The CMRR is
the smaller of two terminations of the same four-port data: the ports, which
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

With the neutralization plates on their own side, mu falls to -1.69 to
-1.77 at every corner. With the source inductors at 5 nH the trim search
runs out of codes at 11111b, and the model's S21 falls to 12.7 dB at tt and
10.4 dB at ff. Both figures come from the fault runs of the sign-off run.

The corner crossings are recorded in ``doc/crossings.rst``: eight process
and passive corners at the four supply and temperature ends, 32 crossings
in all. They come from ``make crossings`` on the design of commit d8c5482
and were not run again on the present design. The regulator, the trim DAC
and the inductors are not drawn and are simulated from their schematics.

13. Plots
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
