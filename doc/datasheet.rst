..
   ----------------------------------------------------------------------------
   datasheet.rst   Orcette 2.4 GHz differential LNA datasheet
   ----------------------------------------------------------------------------

=====================================================
Orcette: 2.4 GHz fully differential LNA on SKY130
=====================================================

Orcette amplifies 2.40 to 2.48 GHz from a 100 ohm differential source into
the floating 100 ohm input of a mixer, from 1.62 to 1.98 V and -40 to 85 C.
It gives 16.5 dB of gain at a noise figure of 3.2 dB and draws 14.0 mW at
typical.

Unless a table says otherwise, every figure in this datasheet comes from one
``signoff run signoff/orcette.toml`` of commit 5db9d1c, which ended SIGNOFF
PASS, called the sign-off run below. In that run the core is the netlist that Magic extracts from
``build/layout/orcette_core.gds``, and the regulator, the trim DAC and the
inductors are simulated from their schematics. The figures of the circuit
are marked "extracted" for that reason. The figures of the cascade model
are marked "model". The circuit is the one of commit d4001ce, whose sign-off
run gave the same figures of the circuit to the precision shown. The
commits after 5db9d1c change the documents and the power-sweep script only.

1. Design
=========

Three differential common-source stages of nfet_01v8 are DC-coupled: the
drains of stages 1 and 2 return through inductors to a regulated rail VREG,
and the gates of stages 2 and 3 sit on the previous drains, so VREG is both
the drain and the gate voltage of the chain. Stage 1 is driven through
3.25 pF MIM capacitors and series gate inductors Lg of 12.5 nH, its gates
are biased from VREG through 20 kohm high-poly resistors, and each side has
a degeneration inductor Ls of 0.3 nH. Cross-coupled 30 fF MIMs neutralize
80 % of the stage-1 Cgd. Stage 3 drains to VDD into the mixer.

VREG is set by a replica: the trim DAC pushes Irep into one diode-connected
stage-1 unit device with a source resistor Rrs, and a two-stage regulator
with a PMOS pass device holds VREG at the replica's gate. Stages 1 and 2
therefore run at the replica's density of 10 uA/um at every corner.

All 13 inductors are lumped models outside the drawn core, L in series with
R = 2 pi 2.44 GHz L / 10, and each carries less than 5.2 mV of DC drop. The
drain tanks are loaded by poly resistors to a loaded Q near 4 at d1 and near
3 at d2, so a MIM corner of 11.5 % costs about 1 dB. Each tail has an
inductor for common-mode rejection.

The core (stages, replica, tanks, poly resistors and every MIM) is drawn in
gdstk on 323 x 266 um (85957 um2) and passes DRC in KLayout and Magic and
LVS in ``signoff run signoff/orcette_core.toml``.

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
                               (14.0 mW at typical).
Shielded coplanar lines        A quarter-wave line at 2.44 GHz is about 15 mm long on chip.
become lumped inductors,       The inductors are ports of the drawn core.
Q = 10
Shared 700 mV rail becomes     Each stage keeps the replica's current density, which is
a regulated rail set by a      chosen for noise, across process, supply and temperature.
replica
Series gate inductor Lg        The stage-1 gate capacitance is a few hundred fF, so the input
added                          cannot resonate at 2.44 GHz without it.
Reference current              At a constant current the transconductance of every stage
proportional to absolute       falls with temperature, and the gain would move by several dB
temperature                    with the trim code held.
Tail tanks                     With Q = 10 the common-mode impedance of a bare tail inductor
                               is tied to its DC drop. The tails of stages 2 and 3 are
                               resonated by MIMs, which gives Q times more impedance for the
                               same drop. The stage-1 tail is damped by 25 ohm instead,
                               because a resonated tail there gives the inputs a negative
                               resistance in common mode, and the stage-3 tank is damped too.
=============================  ==============================================================

3. Pins, bias and start-up
==========================

The pins of the top cell ``orcette`` are listed in the following table.

=================  =========  ==================================================
Pin                Direction  Description
=================  =========  ==================================================
inp, inn           input      RF input, 100 ohm differential, DC-blocked on chip
outp, outn         output     RF output at VDD through Ld3, into 100 ohm floating
vdd, vss           supply     1.62 to 1.98 V
iref               input      20 uA at 27 C, proportional to absolute
                              temperature, pushed into the pin (0.70 V)
trim3 to trim0     input      static trim code, CMOS levels
=================  =========  ==================================================

The reference current is mirrored by the 4-bit DAC, which gives
Irep = 120 uA x (40 + code) / 48 at 27 C. The regulator holds VREG at the
replica's gate: 0.772 V at tt and the trimmed code, 0.761 to 0.821 V over
the corners. The rail is bypassed by 22.8 pF of MIM in the core.

No start-up circuit is needed. The startup bench ramps VDD in 1 us from a
dead circuit at codes 0000b, 1000b and 1111b. VREG settles within 1 % of
the replica's voltage 0.23 to 0.26 us after VDD reaches 90 % and ends within
0.54 mV of it at every corner.

4. Electrical characteristics
=============================

The part is trimmed at test (section 7), and the sp, noise, tran and model
benches run at the code that the trim search chooses for the corner. Min
and max are taken over the four corners, typical is tt at 27 C and 1.80 V.
The CMRR is the least of 30 fixed-seed mismatch samples at each corner,
and its bench runs at code 1000b. The characteristics are listed in the
following table.

==============================================  =========  =======  =======  =======  ====  =========
Figure                                          Limit      Min      Typ      Max      Unit  Source
==============================================  =========  =======  =======  =======  ====  =========
Differential S21 at 2.44 GHz                    >= 15      15.54    16.52    16.58    dB    extracted
Noise figure at 2.44 GHz, ports at 290 K        <= 4.5 tt  2.63     3.21     3.72     dB    extracted
                                                <= 5
Largest Sdd11 over 2.40 to 2.48 GHz             <= -8      -11.79   -11.22   -9.22    dB    extracted
CMRR at 2.44 GHz, least of 30 samples           >= 20      26.17    31.65    34.57    dB    extracted
Gain spread, code held from 27 C                <= 3       1.72     1.84     2.27     dB    extracted
Gain spread at code 1000b (stretch)             <= 3       3.24     3.24     5.28     dB    extracted
Total power                                     <= 22 tt   10.22    14.05    14.37    mW    extracted
Transient gain, -40 dBm tone                    >= 15      15.42    16.42    16.49    dB    extracted
Smallest mu, differential and common mode       >= 1       1.0013   1.0018   1.0027         extracted
Regulator phase margin                          >= 45      102.9    104.5    104.7    deg   extracted
Regulator gain margin                           >= 10      32.4     33.1     33.6     dB    extracted
Trim DAC loop phase margin                      >= 45      69.7     69.7     71.9     deg   extracted
Trim DAC loop gain margin                       >= 10      12.4     12.5     13.2     dB    extracted
Start-up after VDD reaches 90 %                 <= 10      0.23     0.24     0.26     us    extracted
Model S21 at 2.44 GHz                           >= 15      15.54    16.52    16.58    dB    model
Model S21 error against the whole circuit       <= 1       0.0007   0.0007   0.0008   dB    model
Model noise figure at 2.44 GHz                             2.63     3.21     3.72     dB    model
Input 1 dB compression point at 2.44 GHz        >= -25     -26.89   -26.06   -24.46   dBm   model
(stretch)
==============================================  =========  =======  =======  =======  ====  =========

The stretch rows gate
nothing: the noise figure meets its 3.5 dB stretch at typical, the -10 dB
S11 stretch is missed at ff, -40 C (-9.22 dB), the 3 dB spread at code
1000b is missed at every corner, and the -25 dBm compression point is
missed at tt and at ff, -40 C (section 5).

The figures at each corner are given in the following table.

=============================  ========  ============  ===========  ============
Figure                         tt 27 C   ss -40 C      ss 85 C      ff -40 C
                               1.80 V    1.62 V        1.62 V       1.98 V
=============================  ========  ============  ===========  ============
Trim code                      0101b     0010b         0010b        1101b
S21 (dB)                       16.52     15.54         16.58        15.56
Largest Sdd11 (dB)             -11.22    -11.69        -11.79       -9.22
Noise figure (dB)              3.21      2.87          3.72         2.63
2 Vd1 / Vs (dB)                20.65     19.60         20.48        20.28
Transient gain (dB)            16.42     15.42         16.49        15.43
Power (mW)                     14.05     10.22         14.37        13.32
VREG (V)                       0.772     0.821         0.791        0.761
Stage-3 current a side (mA)    1.39      1.31          1.62         1.10
Stage-3 peak VDS (V)           1.807     1.625         1.624        1.987
Smallest mu                    1.0018    1.0014        1.0013       1.0027
Least CMRR, 30 samples (dB)    31.65     32.83         34.57        26.17
Model S21 (dB)                 16.52     15.54         16.58        15.56
Model noise figure (dB)        3.21      2.86          3.72         2.63
Input P1dB, model (dBm)        -26.06    -24.75        -24.46       -26.89
=============================  ========  ============  ===========  ============

At ff, 1.98 V the stage-3 drains sit at 1.987 V, above the 1.95 V to which the
kit's 1.8 V device models are rated. The smallest mu is reached near 20 GHz
in differential mode, where the outputs are nearly lossless and mu tends to
1 / |Sdd22|. The stage-1 gain row (20 dB at typical) is held at tt only; at
ss, -40 C it is 19.60 dB.

The drawn core costs about 1.9 dB of gain at every corner against its
schematic, which is why the trim target is 16.4 dB. Stage 3 is sized at
VDS = VDD with L = 0.4 um, the shortest length whose current moves by at
most 5 % from 1.62 to 1.98 V at every corner (3.5 % at typical, 4.4 % at
ff, -40 C). At tt stage 1 runs at 0.998 times its replica-scaled current
and stage 2 at 0.959 times, with the largest inductor drop 4.48 mV.

The kit's models have no gate resistance. The drawn stage-1 fingers are
contacted at the gate side only, which gives 4.3 ohm a side. The estimate
sits at the top level in series with Lg, in the same loop, because the
drawn core can hold no ideal element.

5. Compression point
====================

The input 1 dB compression point comes from the model (section 6). Each
stage's compression is found from a transient power sweep at 2.44 GHz in
which the section ahead of it drives it, from the output impedance of the
sections ahead of that one, and the input impedance of the sections after
it loads it. The stage's gain is its own output swing over its own input
swing, and each power is referred to the LNA input power that gives that
input swing in small signal, so the driver's compression is taken out of
the stage's. The stage points are listed below as LNA input power.

==================  =================  =================  =================  ==========
Corner              Stage 1 (dBm)      Stage 2 (dBm)      Stage 3 (dBm)      LNA (dBm)
==================  =================  =================  =================  ==========
tt 27 C 1.80 V      -12.50             -11.64             -25.70             -26.06
ss -40 C 1.62 V     -8.62              -8.49              -24.54             -24.75
ss 85 C 1.62 V      -12.62             -12.99             -23.82             -24.46
ff -40 C 1.98 V     -12.14             -10.44             -26.63             -26.89
==================  =================  =================  =================  ==========

Stage 3 sets the point at every corner. Its input swing is the largest of
the chain, and the common-mode second harmonic and DC shift of stage 2
reach its gates and move its tails with the swing. The cascade adds the
stage points as 1 / P = sum of G_ahead / P_k, which assumes that the stages
compress alike and in phase. The point misses the -25 dBm stretch row at tt
and ff, -40 C; the stretch row gates nothing. "Orcette architecture",
section 4 (Budgets), budgets -27 dBm for this figure, and every corner
meets that budget. Finding R9 of "Orcette design review" estimates about
-28 dBm for a tanh pair at stage 3's bias.

The model's point is checked against a transient of the whole circuit,
with the extracted core, outside CI (``make p1db`` at commit cf70155, the
circuit of the sign-off run). A 2.44 GHz tone steps from -45 to -19 dBm
from the 100 ohm source into the 100 ohm mixer load, and each step's gain is
read over its last 20 periods after the rail and the gate bias have settled
(drift at most 0.011 dB over the last 41 ns of the steps around the point).
The check is run at tt, at ff, -40 C, where the model's point is lowest, and
at ss, 85 C, as listed below.

==================  ======  ==============  ===========  ===========  ==========
Corner              Code    Gain (dB)       Transient    Model        Model -
                                            (dBm)        (dBm)        transient
==================  ======  ==============  ===========  ===========  ==========
tt 27 C 1.80 V      0101b   16.50           -25.07       -26.06       -0.99 dB
ff -40 C 1.98 V     1101b   15.57           -26.21       -26.89       -0.68 dB
ss 85 C 1.62 V      0010b   16.50           -24.66       -24.46       +0.20 dB
==================  ======  ==============  ===========  ===========  ==========

The model lies within 1 dB of the transient at the three corners, and below
it at the two lowest. The cascade formula assumes that the stages
compress alike and in phase; the rest of the difference was not traced
further. The first model swept each stage alone, driven by a pure
differential tone, and read -15.25 dBm at tt, 10 dB above the transient
("Orcette design notes", note 20).

6. Cascade model
================

``orcette/model.py`` (the model bench) cuts the whole circuit, top level and
extracted core, at the interstage nets into four sections: the input
network (Lg and the gate resistance), and stages 1, 2 and 3, each with its
loads, tanks and inductors. An element belongs to the section whose nets it
touches, and the inductors are the same lossy L and R networks as in the
whole circuit. Each section runs alone at the corner and trimmed code, with
VDD, VREG, the replica node and its input bias held at the whole circuit's
operating point:

- an S-parameter run between 50 ohm ports gives its differential two-port
  at 2.44 GHz, and scikit-rf cascades the four;
- a run driven from the output impedance of the sections ahead and loaded
  by the input impedance of those after gives its noise factor, with the
  source resistors held at 290 K;
- a transient power sweep of the stage behind the section ahead of it
  gives its compression (section 5);
- the noise figure is cascaded by Friis's formula with available gains.

The same bench simulates the whole circuit's S21. The model's S21 agrees
with it within 0.0008 dB at every corner, because the cut keeps every
element of the extracted netlist and only the rails are held. The model's
noise figure agrees with the noise bench within 0.02 dB. The section
figures at tt are listed below.

==========  ======================  ===================  ==========  ==========
Section     Source (ohm)            Load (ohm)           Ga (dB)     NF (dB)
==========  ======================  ===================  ==========  ==========
input       100                     17.9 - j424.3        -1.67       1.72
stage 1     179.8 + j417.0          -8.5 - j902.4        12.59       0.93
stage 2     233.2 + j32.2           3.1 - j204.4         1.05        4.49
stage 3     90.5 + j74.4            100                  6.08        4.44
==========  ======================  ===================  ==========  ==========

The stage-2 gates show a small negative resistance to stage 1, because
their Miller feedback sees an inductive load below resonance. A bench load
cannot hold it, so the stage-1 noise and compression runs take its real
part as zero (-8.5 ohm against a reactance of 902 ohm at tt, -30 ohm at ff).

7. Trim
=======

The trim search runs at 27 C and 1.80 V at each process corner. It
simulates S21 at 2.44 GHz at all 16 codes and takes the code whose S21 is
nearest 16.4 dB, the lower of two equally near. A part is trimmed the same
way at test, and the code is held across supply and temperature. The
codes and gains found are listed below. Every process keeps at least two
codes at each end of the range.

==============  ======  ==============  =================  ===============
Process         Code    27 C, 1.80 V    Least of the four  Most of the four
==============  ======  ==============  =================  ===============
tt              0101b   16.52 dB        15.48 dB           17.13 dB
ss              0010b   16.26 dB        15.54 dB           16.77 dB
ff              1101b   16.50 dB        15.27 dB           17.16 dB
==============  ======  ==============  =================  ===============

The last two columns are the four crossings of 1.62 and 1.98 V with -40 and
85 C. Gain rises with temperature by 1.0 to 1.7 dB from -40 to 85 C with
the code held, which is most of the spread. The fast corner has 2.4 dB less
gain than typical at code 1000b, mostly from the low poly and MIM corners
of the loads and tanks, and needs code 1101b. The gain against code at each
corner is plotted in section 10.

8. Rail regulator
=================

The rail is loaded by stages 1 and 2 like a diode, about 60 mS at DC, with
22.8 pF of MIM bypass. The regulator is an NMOS LVT pair with a PMOS mirror
driving a 3000 um PMOS pass device, compensated by 3 pF and 112 ohm from the
pass gate to the rail, and senses the rail on its own pin. The loop bench
breaks it at that pin by Tian's method at codes 0000b, 1000b and 1111b. At
tt the phase margin is 104.5 deg, the gain margin 33.1 dB, the crossover
3.3 MHz and the DC loop gain 34.2 dB. Over the corners the crossover stays
at or below 3.5 MHz and the DC loop gain at or above 33.0 dB.

The trim DAC holds the drain of its reference copy at the diode's voltage
with a gate amplifier, which is a loop of its own. The loop bench breaks it
at the amplifier's sense input with a second probe at the same three codes.

9. Verification
===============

The benches and the figures they print are listed below. Every bench prints
its figures at the four corners.

==========  ===================================================  ==============================
Bench       Analysis                                             Figures
==========  ===================================================  ==============================
sp          trim search, then four 50 ohm ports, 2.40 to         code, sdd21_db, sdd11_db,
            2.48 GHz and 0.1 to 20 GHz, outputs through DC       mu_min
            blocks
noise       trim search, then .noise from 2.04 to 2.84 GHz,      code, nf_db, stage1_gain_db
            noiseless source resistors and load, 4 k 290 K R
            added from the AC transfer
cmrr        four ports at 2.44 GHz, 30 mismatch samples          cmrr_db, cmrr_mixer_db
tran        trim search, then a -40 dBm tone for 30 ns into the  code, gain_db, power_mw, stage
            floating 100 ohm load, with a 20 mV common-mode      ratios, stage-3 current, drops
            kick at 2 ns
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
==========  ===================================================  ==============================

The drawn core is judged by ``signoff run signoff/orcette_core.toml`` at tt
and the two extremes: DRC in KLayout and Magic, LVS, extraction, a bias bench
(core_bias, the stage-1 current against 26 replica currents with the rail
held at the replica's gate, 0.972 at tt) and the area. The CMRR is the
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
                                    their own side, in schematic and layout       (tt and both ss)
gate_resistance_decade              gate resistance entered as 43 ohm a side      model_gain (ff)
==================================  ============================================  ==================

With the neutralization plates on their own side, mu falls to -1.69 at tt
and below -1.6 at both ss corners, while at ff it stays at 1.0027 because
|Sdd11| peaks at 0.9985 near 1.95 GHz. With the gate resistance at 43 ohm
the trim search moves to code 1111b at ff, where the model's S21 is
12.54 dB. These figures come from runs of the patched copies outside the
sign-off run.

The corner crossings are recorded in ``doc/crossings.rst``. The regulator,
the trim DAC and the inductors are not drawn and are simulated from their
schematics.

10. Plots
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
