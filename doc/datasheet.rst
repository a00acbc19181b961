..
   ----------------------------------------------------------------------------
   datasheet.rst   Orcette 2.4 GHz differential LNA datasheet
   ----------------------------------------------------------------------------

=====================================================
Orcette: 2.4 GHz fully differential LNA on SKY130
=====================================================

Every figure in this datasheet comes from one ``signoff run
signoff/orcette.toml`` of the circuit at commit d4001ce, unless its table
says otherwise. In that run the core is the netlist that Magic extracts from
``build/layout/orcette_core.gds``, and the regulator, the trim DAC and the
inductors are simulated from their schematics. No figure is from a model,
because the model is not built yet. The CI run of commit ab25891, whose
layout differs only in wiring coordinates, gave the same figures to the
precision shown.

1. Description
==============

Orcette amplifies 2.40 to 2.48 GHz from a 100 ohm differential source into
the floating 100 ohm input of a mixer. Three differential common-source
stages of nfet_01v8 are DC-coupled: the drains of stages 1 and 2 return
through inductors to a regulated rail VREG, and the gates of stages 2 and 3
sit on the previous drains, so VREG is both the drain and the gate voltage
of the chain. Stage 1 is driven through 3.25 pF MIM capacitors and series
gate inductors Lg of 12.5 nH, its gates are biased from VREG through
20 kohm high-poly resistors, and each side has a degeneration inductor Ls of
0.3 nH. Stage 3 drains to VDD, and its tail is damped by 25 ohm across Lt3.

VREG is set by a replica: the trim DAC pushes Irep into one diode-connected
stage-1 unit device with a source resistor Rrs, and a two-stage regulator
with a PMOS pass device holds VREG at the replica's gate. Stages 1 and 2
therefore run at the replica's density of 10 uA/um. The reference current is
proportional to absolute temperature, and the 4-bit DAC gives
Irep = 120 uA x (40 + code) / 48 at 27 C.

All 13 inductors are lumped models outside the core, L in series with
R = 2 pi 2.44 GHz L / 10, and each carries less than 5 mV of DC drop at
typical. The drain tanks are loaded by poly resistors to a loaded Q near 4
at d1 and near 3 at d2, so a MIM corner of 11.5 % costs about 1 dB.
Cross-coupled 30 fF MIMs neutralize 80 % of the stage-1 Cgd.

2. Pins
=======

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

3. Electrical characteristics
=============================

The part is trimmed at test: the trim code is the one whose S21 at 27 C and
1.80 V is nearest 16.4 dB, and it is held across supply and temperature.
The sp, noise and tran benches search that code themselves and run at it,
so the table below gives each row of the specification at the corner's
trimmed code. The CMRR bench runs at code 1000b. "Worst" is the worst of the
four corners, and for the CMRR of 30 fixed-seed mismatch samples at each
corner.

==============================================  ===============  ========  ============  ======
Figure                                          Specification    tt        Worst         Unit
==============================================  ===============  ========  ============  ======
Differential S21 at 2.44 GHz                    at least 15      16.52     15.54 ss -40  dB
Noise figure at 2.44 GHz, ports at 290 K        at most 4.5 tt,  3.22      3.72 ss 85 C  dB
                                                5 every corner
Largest Sdd11 over 2.40 to 2.48 GHz             at most -8       -11.22    -9.22 ff      dB
CMRR at 2.44 GHz, 50 ohm ports or mixer load    at least 20      31.65     26.17 ff      dB
Gain spread, trimmed at 27 C, held              at most 3        1.84      2.27 ff       dB
Total power                                     at most 22 tt    14.05                   mW
Transient gain, -40 dBm tone                    at least 15      16.42     15.42 ss -40  dB
Smallest mu, differential and common mode       at least 1       1.0018    1.0013 ss 85  
Regulator phase margin                          at least 45      104.5     102.9 ss 85   deg
Regulator gain margin                           at least 10      33.1      32.4 ff       dB
Trim DAC loop phase margin                      at least 45      69.7      69.7 tt       deg
Trim DAC loop gain margin                       at least 10      12.5      12.4 ss 85    dB
Start-up after VDD reaches 90 %                 at most 10       0.24      0.26 ff       us
==============================================  ===============  ========  ============  ======

The stretch rows are printed and gate nothing. The noise figure meets its
3.5 dB stretch at typical (3.22 dB). The -10 dB S11 stretch is missed at ff,
-40 C (-9.22 dB), and the 3 dB spread at code 1000b is missed at every
corner (3.24 dB at typical, 5.28 dB at ff). The input compression point is
not measured, because it comes from the model.

The figures at each corner are given in the following table.

=============================  ========  ============  ===========  ============
Figure                         tt 27 C   ss -40 C      ss 85 C      ff -40 C
                               1.80 V    1.62 V        1.62 V       1.98 V
=============================  ========  ============  ===========  ============
Trim code                      0101b     0010b         0010b        1101b
S21 (dB)                       16.52     15.54         16.58        15.56
Largest Sdd11 (dB)             -11.22    -11.69        -11.79       -9.22
Noise figure (dB)              3.22      2.87          3.72         2.63
2 Vd1 / Vs (dB)                20.65     19.60         20.48        20.28
Transient gain (dB)            16.42     15.42         16.49        15.43
Power (mW)                     14.05     10.22         14.37        13.32
VREG (V)                       0.772     0.821         0.791        0.761
Stage-3 current a side (mA)    1.39      1.31          1.62         1.10
Stage-3 peak VDS (V)           1.807     1.625         1.624        1.987
Smallest mu                    1.0018    1.0014        1.0013       1.0027
Least CMRR, 30 samples (dB)    31.65     32.83         34.57        26.17
=============================  ========  ============  ===========  ============

At ff, 1.98 V the stage-3 drains sit at 1.987 V, above the 1.95 V to which the
kit's 1.8 V device models are rated. The smallest mu is reached near 20 GHz
in differential mode, where the outputs are nearly lossless and mu tends to
1 / |Sdd22|. The stage-1 gain row (20 dB at typical) is held at tt only; at
ss, -40 C it is 19.60 dB.

4. Gain, noise and current
==========================

The gain and current at tt, 27 C, 1.80 V and code 0101b are given below
with the plan.

=======================================  ==========  ===================
Quantity                                 Measured    Plan
=======================================  ==========  ===================
2 Vd1 / Vs, source to stage-1 drain      20.65 dB    at least 20 dB
Differential S21                         16.52 dB    18.5 dB
Trim target                              16.4 dB     18.5 dB
Stage-3 current, a side                  1.39 mA     2.5 mA
Total power                              14.05 mW    18.1 mW
=======================================  ==========  ===================

The drawn core costs about 1.9 dB of gain at every corner against its
schematic (design notes 15 to 18), which is why the trim target is 16.4 dB.
Stage 3 is sized at VDS = VDD with L = 0.4 um, the shortest length whose
current moves by at most 5 % from 1.62 to 1.98 V at every corner (3.5 % at
typical, 4.4 % at ff, -40 C). At tt stage 1 runs at 0.998 times its
replica-scaled current and stage 2 at 0.959 times, with the largest inductor
drop 4.48 mV.

The kit's models have no gate resistance. The drawn stage-1 fingers are
contacted at the gate side only, which gives 4.3 ohm a side (design note
18). The estimate sits at the top level in series with Lg, in the same
loop, because the drawn core can hold no ideal element.

5. Trim
=======

The trim search sets the code at 27 C and 1.80 V to the code whose S21 is
nearest 16.4 dB, and holds it at the four crossings of 1.62 and 1.98 V with
-40 and 85 C. The codes and gains it found are listed below. Every process
keeps at least two codes at each end of the range.

==============  ======  ==============  =================  ===============
Process         Code    27 C, 1.80 V    Least of the four  Most of the four
==============  ======  ==============  =================  ===============
tt              0101b   16.52 dB        15.48 dB           17.13 dB
ss              0010b   16.26 dB        15.54 dB           16.77 dB
ff              1101b   16.50 dB        15.27 dB           17.16 dB
==============  ======  ==============  =================  ===============

Gain rises with temperature by 1.0 to 1.7 dB from -40 to 85 C with the code
held, which is most of the spread. The fast corner has 2.4 dB less gain than
typical at code 1000b, mostly from the low poly and MIM corners of the
loads and tanks, and needs code 1101b.

6. Rail regulator
=================

The rail is loaded by stages 1 and 2 like a diode, about 60 mS at DC, with
22.8 pF of MIM bypass. The regulator is an NMOS LVT pair with a PMOS mirror
driving a 3000 um PMOS pass device, compensated by 3 pF and 112 ohm from the
pass gate to the rail, and senses the rail on its own pin. The loop bench
breaks it at that pin by Tian's method at codes 0000b, 1000b and 1111b. At
tt the phase margin is 104.5 deg, the gain margin 33.1 dB, the crossover
3.3 MHz and the DC loop gain 34.2 dB. Over the corners the crossover stays
at or below 3.5 MHz and the DC loop gain at or above 33.0 dB. VREG settles
within 1 % of the replica's voltage 0.23 to 0.26 us after the supply reaches
90 % and ends within 0.54 mV of it.

The trim DAC holds the drain of its reference copy at the diode's voltage
with a gate amplifier, which is a loop of its own. The loop bench breaks it
at the amplifier's sense input with a second probe at the same three codes:
the phase margin is 69.7 to 71.9 deg and the gain margin 12.4 to 13.3 dB
over the corners.

7. Verification
===============

The benches and the figures they print are listed below. Every bench prints
its figures at the four corners.

==========  ===================================================  ==============================
Bench       Analysis                                             Figures
==========  ===================================================  ==============================
sp          trim search, then four 50 ohm ports, 2.40 to         code, sdd21_db, sdd11_db,
            2.48 GHz and 0.1 to 20 GHz, outputs through DC       mu_min
            blocks
noise       trim search, then .noise from 2.04 to 2.84 GHz in    code, nf_db, stage1_gain_db
            20 MHz steps, noiseless source resistors and load,
            4 k 290 K R added from the AC transfer, figures at
            2.44 GHz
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
==========  ===================================================  ==============================

The drawn core is judged by ``signoff run signoff/orcette_core.toml`` at tt
and the two extremes: DRC in KLayout and Magic, LVS, extraction, a bias bench
(core_bias, the stage-1 current against 26 replica currents with the rail
held at the replica's gate, 0.972 at tt) and the area, 85957 um2. Its run
folder holds the extracted netlist, and the cells file of each sp, noise and
tran run of the whole circuit was read once and holds that netlist
("extracted by Magic").

The CMRR is the smaller of two terminations of the same four-port data:
the ports, which load the common mode with 25 ohm, and the floating 100 ohm
mixer input, which does not load it. The start-up time is measured against
the replica's voltage, so a rail that settles at a wrong value fails.

8. Not yet done
===============

The model of gain, noise and compression, its agreement row and the input
compression point are not built, nor are the two planted circuit faults.
The regulator, the trim DAC and the inductors are not drawn and are
simulated from their schematics. The crossings are recorded in
``doc/crossings.rst``.

9. Plots
========

The plots below are made by ``doc/plots.py`` from the run above, at
tt_27C_1v80 with the extracted core, and from the drawn core's GDS.

.. image:: sparameters.png
.. image:: loop.png
.. image:: startup.png
.. image:: layout.png
