..
   ----------------------------------------------------------------------------
   datasheet.rst   Orcette 2.4 GHz differential LNA datasheet
   ----------------------------------------------------------------------------

=====================================================
Orcette: 2.4 GHz fully differential LNA on SKY130
=====================================================

Every figure in this datasheet comes from one ``signoff run
signoff/orcette.toml`` of the schematic with the wire-load estimates of
``orcette_core_wires``, unless its table says otherwise. No figure is from an
extracted layout or from a model, because neither exists yet.

1. Description
==============

Orcette amplifies 2.40 to 2.48 GHz from a 100 ohm differential source into
the floating 100 ohm input of a mixer. Three differential common-source
stages of nfet_01v8 are DC-coupled: the drains of stages 1 and 2 return
through inductors to a regulated rail VREG, and the gates of stages 2 and 3
sit on the previous drains, so VREG is both the drain and the gate voltage
of the chain. Stage 1 is driven through 3.25 pF MIM capacitors and series
gate inductors Lg, its gates are biased from VREG through 20 kohm
high-poly resistors, and each side has a degeneration inductor Ls. Stage 3
drains to VDD.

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

The table below gives each row of the specification at code 1000b, except
the gain spread, which holds the code chosen at 27 C. "Worst" is the worst
of the four corners, and for the CMRR of 30 fixed-seed mismatch samples at
each corner.

==============================================  ===============  ========  ============  ======
Figure                                          Specification    tt        Worst         Unit
==============================================  ===============  ========  ============  ======
Differential S21 at 2.44 GHz                    at least 15      19.32     16.28 ff      dB
Noise figure at 2.44 GHz, ports at 290 K        at most 4.5 tt,  2.87      3.25 ss 85 C  dB
                                                5 every corner
Largest Sdd11 over 2.40 to 2.48 GHz             at most -8       -14.31    -9.68 ff      dB
CMRR at 2.44 GHz, 50 ohm ports or mixer load    at least 20      39.45     36.46 ff      dB
Gain spread, trimmed at 27 C, held              at most 3        1.97      2.50 ff       dB
Total power                                     at most 22 tt    14.92                   mW
Transient gain, -40 dBm tone                    at least 15      19.17     16.07 ff      dB
Smallest mu, differential and common mode       at least 1       1.0026    1.0021 ss 85  
Regulator phase margin                          at least 45      104.7     103.4 ss 85   deg
Regulator gain margin                           at least 10      33.1      32.4 ff       dB
Start-up after VDD reaches 90 %                 at most 10       0.23      0.26 ff       us
==============================================  ===============  ========  ============  ======

The stretch rows are printed and gate nothing. The noise figure meets its
3.5 dB stretch at typical (2.87 dB). The -10 dB S11 stretch is missed at ff,
-40 C (-9.68 dB), and the 3 dB spread at code 1000b is missed at ff (6.03 dB
against 1.82 dB at typical). The input compression point is not measured,
because it comes from the model.

The figures at each corner are given in the following table.

=============================  ========  ============  ===========  ============
Figure                         tt 27 C   ss -40 C      ss 85 C      ff -40 C
                               1.80 V    1.62 V        1.62 V       1.98 V
=============================  ========  ============  ===========  ============
S21 (dB)                       19.32     19.02         19.92        16.28
Largest Sdd11 (dB)             -14.31    -13.84        -13.50       -9.68
Noise figure (dB)              2.87      2.43          3.25         2.52
2 Vd1 / Vs (dB)                22.89     21.88         22.70        22.14
Transient gain (dB)            19.17     18.90         19.83        16.07
Power (mW)                     14.92     11.48         16.19        12.23
VREG (V)                       0.777     0.823         0.797        0.761
Stage-3 current a side (mA)    1.56      1.49          1.85         1.12
Stage-3 peak VDS (V)           1.810     1.628         1.629        1.988
Smallest mu                    1.0026    1.0022        1.0021       1.0034
Least CMRR, 30 samples (dB)    39.45     37.60         41.51        36.46
=============================  ========  ============  ===========  ============

At ff, 1.98 V the stage-3 drains sit at 1.988 V, above the 1.95 V to which the
kit's 1.8 V device models are rated. The smallest mu is reached near 20 GHz
in differential mode, where the outputs are nearly lossless and mu tends to
1 / |Sdd22|.

4. Gain, noise and current
==========================

The measured gain and current budget at tt, 27 C, 1.80 V, code 1000b is
given below.

=======================================  ==========  ===================
Quantity                                 Measured    Plan
=======================================  ==========  ===================
2 Vd1 / Vs, source to stage-1 drain      22.89 dB    at least 20 dB
Stage 2 and stage 3 together             -3.57 dB    -1.5 dB
Differential S21                         19.32 dB    18.5 dB
Trim target                              19.0 dB     18.5 dB
Stage 1, a side                          1.56 mA     1.8 mA
Stage 2, a side                          0.92 mA     0.6 mA
Stage 3, a side                          1.56 mA     2.5 mA
Replica, DAC, regulator, reference       0.22 mA     0.25 mA
Total power                              14.92 mW    18.1 mW
=======================================  ==========  ===================

Stage 1 carries more gain than planned because the 5 mV drop rule leaves its
load near 144 ohm and stages 2 and 3 lose 3.6 dB together. Stage 3 is sized
at VDS = VDD with L = 0.4 um, the shortest length whose current moves by at
most 5 % from 1.62 to 1.98 V at every corner (3.4 % at typical, 4.4 % at ff,
-40 C). Stage 1 runs at 1.000 times its replica-scaled current and stage 2
at 0.961 times, with the largest inductor drop 4.73 mV.

The kit's models have no gate resistance. For stage 1, 78 fingers of 2 um
contacted at both ends with 48 ohm/sq poly give 0.68 ohm a side. The
estimate sits at the top level in series with Lg, in the same loop, because
the drawn core can hold no ideal element.

5. Trim
=======

The trim search sets the code at 27 C and 1.80 V to the code whose S21 is
nearest 19.0 dB, and holds it at the four crossings of 1.62 and 1.98 V with
-40 and 85 C. The codes and gains it found are listed below.

==============  ======  ==============  =================  ===============
Process         Code    27 C, 1.80 V    Least of the four  Most of the four
==============  ======  ==============  =================  ===============
tt              0111b   19.02 dB        18.01 dB           19.62 dB
ss              0110b   19.06 dB        18.39 dB           19.54 dB
ff              1110b   18.95 dB        17.75 dB           19.60 dB
==============  ======  ==============  =================  ===============

Gain rises with temperature by 1.0 to 1.6 dB from -40 to 85 C with the code
held, which is most of the spread. The fast corner has 2.1 dB less gain than typical
at code 1000b, mostly from the low poly corner in the stage-1 and stage-2
loads, and needs code 1110b.

6. Rail regulator
=================

The rail is loaded by stages 1 and 2 like a diode, about 60 mS at DC, with
22.8 pF of MIM bypass. The regulator is an NMOS LVT pair with a PMOS mirror
driving a 3000 um PMOS pass device, compensated by 3 pF and 112 ohm from the
pass gate to the rail, and senses the rail on its own pin. The loop bench
breaks it at that pin by Tian's method at codes 0000b, 1000b and 1111b. At
tt the phase margin is 104.7 deg, the gain margin 33.1 dB, the crossover
3.2 MHz and the DC loop gain 34.2 dB. Over the corners the crossover stays
at or below 3.5 MHz and the DC loop gain at or above 33.1 dB. VREG settles
within 1 % of the replica's voltage 0.23 to 0.26 us after the supply reaches
90 % and ends within 0.52 mV of it.

7. Verification
===============

The benches and the figures they print are listed below. Every bench prints
its figures at the four corners.

==========  ===================================================  ==============================
Bench       Analysis                                             Figures
==========  ===================================================  ==============================
sp          four 50 ohm ports, 2.40 to 2.48 GHz and 0.1 to       sdd21_db, sdd11_db, mu_min
            20 GHz, outputs through DC blocks
noise       .noise at 2.44 GHz, noiseless source resistors and   nf_db, stage1_gain_db
            load, 4 k 290 K R added from the AC transfer
cmrr        four ports at 2.44 GHz, 30 mismatch samples          cmrr_db, cmrr_mixer_db
tran        -40 dBm tone for 30 ns into the floating 100 ohm     gain_db, power_mw, stage
            load, with a 20 mV common-mode kick at 2 ns          ratios, stage-3 current, drops
loop        Tian's probe at the regulator's sense pin, three     phase_margin_deg,
            codes                                                gain_margin_db
startup     1 us supply ramp from a dead circuit, 20 us, three   settle_us, vreg_error_mv
            codes
trim        command: S21 at 2.44 GHz at 27 C over 16 codes,      spread_db,
            then at the four crossings                           spread_untrimmed_db
==========  ===================================================  ==============================

The CMRR is the smaller of two terminations of the same four-port data:
the ports, which load the common mode with 25 ohm, and the floating 100 ohm
mixer input, which does not load it. The start-up time is measured against
the replica's voltage, so a rail that settles at a wrong value fails.

8. Not yet done
===============

The model of gain, noise and compression, its agreement row and the input
compression point are not built. The core is not drawn, so every figure is
on the schematic with estimated wire loads. The three planted faults of the
specification are not built. The crossing runs outside CI (slow and cold,
fast and hot at low supply, passives against transistors) have not been
run on the whole circuit. The regulator and the DAC were checked at ff,
85 C, 1.62 V on their own with stand-in loads only.

9. Plots
========

The plots below are made by ``doc/plots.py`` from the run above, at
tt_27C_1v80 on the schematic.

.. image:: sparameters.png
.. image:: loop.png
.. image:: startup.png
