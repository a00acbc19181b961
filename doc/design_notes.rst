..
   ----------------------------------------------------------------------------
   design_notes.rst   design failures met in Orcette, cause and fix
   ----------------------------------------------------------------------------

==========================
Orcette design notes
==========================

Each note below is a failure met while the design was built, with its
cause, its fix and the run that showed it. Runs named "exploration" in notes
1 to 13 were plain ngspice runs of the signal chain with an ideal rail
source. Runs named "package exploration" in notes 21 and later were plain
ngspice runs of the whole circuit in its package, on the netlist that Magic
extracted from the first drawn core, edited by hand for the new pins where
the note says so. The other runs are ``signoff sim`` or ``signoff run``,
on the schematic in notes 1 to 13 and on the extracted core after that.

1. Stage-1 gain short of 20 dB
==============================

At the plan's density of 7.5 uA/um, 2 Vd1 / Vs stayed near 19.7 dB once
every inductor was held under 5 mV of DC drop (exploration, tt, 27 C, after
an optimizer run over the passives). The effective transconductance of an
inductively degenerated, matched stage is set by its transit frequency, not
by its width, and the 5 mV rule caps the drain impedance at about
Q_L Q 5 mV / I1. The replica density was raised to 10 uA/um (transit
frequency 14 to 17.5 GHz) and the stage-1 width lowered to 156 um, so the
stage current stays at 1.56 mA. The same run then gave 21.4 dB.

2. Common-mode oscillation of the resonated stage-1 tail
========================================================

With Lt1 resonated by a 4.25 pF MIM, the common-mode input reflection
reached 3.4 near 3 GHz and the common-mode mu factor fell to -1.4
(exploration, tt). Above its resonance the tail tank is capacitive and gives
the gates a negative resistance in common mode, as the second review of the
plan predicted. The tail MIM was removed and four 100 ohm high-poly
resistors were put across Lt1, which carry no DC. Stages 2 and 3 keep their
resonated tails and carry the rejection.

3. Common-mode negative resistance at the stage-3 gates
=======================================================

With the stage-2 load resistor floating between d2p and d2n, the
common-mode mu factor stayed at 0.975 near 3.1 GHz even after fix 2
(exploration, tt). A floating resistor does not load the common mode, so
the d2 node was left with Ld2 alone while the stage-3 tail tank, capacitive
above 2.44 GHz, made its gates negative. The load resistors were split into
one resistor from each drain to the rail. The differential load is the same,
and the common-mode mu factor rose to 1.056.

4. Differential negative input resistance near 2.1 GHz
======================================================

|Sdd11| reached 1.04 near 2.1 GHz (exploration, tt). Below its resonance the
stage-1 drain tank is inductive, and Cgd then reflects a negative
conductance to the gate that the 0.2 nH degeneration cannot cover. Cross
coupled MIM plates of 30 fF from each drain to the opposite gate cancel
80 % of the 38 fF Cgd. The differential mu factor then stayed above one
from 0.1 to 20 GHz, and the noise figure fell from 2.90 to 2.76 dB.

5. Oversized stage 3
====================

With stage 3 at 272 um and 1.85 mA a side, the optimizer detuned the output
tank to give 2.7 dB of stage-3 loss (exploration, tt). The current bought
nothing. Stage 3 went to 200 um and later 216 um at L = 0.4 um (note 10), at
1.55 mA a side.

6. Common-mode mu below one near 4 to 5 GHz at the slow corners
===============================================================

With the real regulator and DAC in place, the common-mode mu factor was
0.954 at ss, 85 C and 0.963 at ss, -40 C, near 5 GHz (``signoff sim`` sp,
all corners). The floating output tank and mixer load leave the common mode
at the outputs with Ld3 alone. Resistors from each output to VDD damp it,
first 600 ohm and then 400 ohm. The common-mode mu factor is now at least
1.046 at every corner, for 0.3 dB of gain.

7. Tables and tuning without the kit's ngspice start-up file
============================================================

The first gm/ID tables and the exploration runs did not load the kit's
``spinit`` (``set ngbehavior=hsa``), which signoff loads. Under it the
replica VGS was 20 mV higher at the same current (0.777 V against 0.758 V at
120 uA, tt), the input match moved above the band, and S11 at ff, -40 C
fell to -8.2 dB (``signoff sim`` sp). The Makefile now copies the kit's
``spinit`` beside the table runs, and every later figure comes from signoff
itself. Lg went from 15.8 to 16.5 nH, which gives S11 of -9.7 dB or better
at every corner.

8. Loop break at a shared output and feedback pin
=================================================

Tian's probe between the regulator's output pin and the rail measured a loop
gain near 1e-13, because the loop was wholly inside the cell when the output
pin was also its feedback input (regulator bench, tt). The regulator now
senses the rail on its own pin, ``sense``, tied to the rail at the top
level. The loop bench repeats the top level with the probe in the sense line,
and a test keeps that copy equal to ``circuit/orcette.sp``.

9. ngspice vector names in the benches
======================================

Two benches failed in their posts on the first run. ``write`` names a vector
of type current ``i(name)``, and after ``.noise`` the current plot is the
integrated one, not the spectrum. The tran bench now drops the type with
``settype notype`` and the noise bench writes after ``setplot noise1``.

10. Stage-3 current over the supply at ff, -40 C
================================================

At L = 0.35 um the stage-3 current moved by 5.2 % from 1.62 to 1.98 V at ff,
-40 C (``signoff run``, row stage3_supply), against 5 % at every corner. The
length went to 0.4 um and the width to 216 um, for 4.4 % at that corner and
3.4 % at typical. The common-mode mu factor at the slow corners fell to 0.993
with this larger device until the output dampers went to 400 ohm (note 6).

11. Trim target out of reach at ff
==================================

With a trim target of 19.5 dB, the fast corner reached only 19.08 dB at code
1111b and 27 C, and its held-code spread was 3.47 dB (``signoff run``, row
gain_spread). The fast corner has 2.2 dB less gain than typical, mostly
because the low poly corner lowers the stage-1 and stage-2 load resistors.
The target went to 19.0 dB, 0.3 dB below the typical gain at 1000b, and the
spread at ff is now 2.5 dB.

12. Inductor drops above 5 mV
=============================

Once stage 3 drew 1.54 mA a side, Ld3 dropped 5.36 mV and Lt3 5.15 mV
(``signoff sim`` tran, tt). Ld3 went to 2.0 nH and Lt3 to 1.0 nH, with the
output and tail MIMs retuned, for a largest drop of 4.73 mV.

13. Common-mode kick measure
============================

The first measure of the common-mode kick, the swing over the last 10 ns,
read 7.9 mV at ss, -40 C with no oscillation present (``signoff run``, row
cm_ringing). That swing was the tone's second harmonic, which the
common-mode gain peak near 4.9 GHz lifts. The measure now fits out the DC and
the first five harmonics of 2.44 GHz before taking the swing, which leaves
0.04 to 0.06 mV.

14. Tail damping resistors too short for Magic
==============================================

The four stage-1 tail resistors were drawn 0.5 um long. Magic reads a
res_high_po body 0.08 um shorter at each end, so it saw a resistor layer
0.34 um wide and reported four errors against its 0.35 um minimum
(``signoff run`` of the resistor piece, Magic DRC). The kit's KLayout deck
passed the same layout. The bodies went to 0.51 um, which adds 0.6 % to the
25 ohm of the four in parallel.

15. Core detuned once extracted
===============================

The first run on the extracted core gave 14.0 dB of S21 and -4.6 dB of Sdd11
at tt (``signoff sim`` sp, extracted core, code 1000b). The drawn core adds
61 fF from each stage-1 gate to ground and 20 fF between the gates, and 80
to 86 fF across each drain tank with another 50 to 78 fF from each drain to
ground. Magic also counts the met4 sheet over every MIM plate as met4 to
met3 wiring, about 5 % of each plate, which the capm shields in silicon.
The input MIMs were turned so that their top plates face the gates, which
moved the bottom plates' substrate capacitance to the input side (37 fF at
each gate after). Lg went from 16.5 to 12.5 nH and Ls from 0.2 to 0.3 nH,
and the tank plates went from 15.1, 14.4 and 15.8 um to 13.9, 13.3 and
14.9 um, the tail plates from 25.4 and 26.2 um to 24.8 and 25.5 um. At tt
this gave 17.4 dB, -11.4 dB and 3.11 dB of noise figure at code 1000b. The
tanks are now tuned to Magic's count, so in silicon they would sit about
2.5 % higher in frequency. That was not simulated.
The mirrored core of the package work draws the plates' tops as met4 straps
instead of sheets, which cut Magic's count from about 4.5 % of each plate to
1.4 to 1.9 %.

16. Common-mode oscillation of stage 3 at ss
============================================

After the retune in note 15 the common-mode mu fell to 0.93 near 4.5 GHz at
ss, -40 C (sp deck on the extracted core). Each stage-3 drain coupled 42 fF
to the stage-3 sources, through the met2 source strap that covered every
drain finger and the finger metal beside it. With Ld3 and Lt3 this is a
Colpitts oscillator in common mode. Removing those capacitors from the
extracted netlist brought mu back to 1.005. The source straps became met2
pads on the source fingers alone (42 to 33 fF), and four 100 ohm resistors
now sit across Lt3 as across Lt1, for a common-mode mu of at least 1.09 at
every corner. The stage-3 tail rejects less common mode: Scc21 rose from -28
to -18 dB at tt and the lowest CMRR sample is 26.2 dB.

17. S21 below 15 dB at ff with code 1000b
=========================================

At ff, -40 C, 1.98 V the extracted core gave 14.06 dB of S21 at code 1000b
(``signoff sim`` sp, after notes 15 and 16). Every corner lost about 1.9 dB
to the layout, of which the gate-to-drain and gate-to-gate wiring costs
0.7 dB and the larger gate resistance of note 18 costs 0.4 dB. Raising the
stage-2 load to about 150 ohm gave 0.6 dB more but took the common-mode mu
at ss to 0.95, and a larger stage-1 load gave 0.4 dB. Neither was kept.
The part is trimmed at test, so the sp, noise and tran benches now run at
the code that the trim search chooses for the corner's process at 27 C and
1.80 V, and the trim target went from 19.0 to 16.4 dB. That target is the
one that leaves two codes at each end at every corner: at 27 C the codes
span 14.82 to 19.29 dB at tt, 15.57 to 19.93 dB at ss and 12.28 to 17.02 dB
at ff. The least S21 is now 15.54 dB (ss, -40 C, code 0010b).

18. Gate resistance of the drawn stage 1
========================================

The drawn stage-1 fingers are contacted at the gate side only, to keep the
gate wiring away from the drains. That gives 4.3 ohm a side against the
0.68 ohm estimated for fingers contacted at both ends: 2.75 ohm in the
fingers, 1.0 ohm in the 156 poly contacts and 0.5 ohm in the bars and buses.
At tt the larger value costs 0.26 dB of noise figure and 0.4 dB of S21
(sp and noise decks on the extracted core, code 1000b). The mirrored core
contacts every finger at both ends, for 1.5 ohm a side.

19. Input MIMs shorted to the gates
===================================

When the input MIMs were turned to put their top plates on the gates, the
block was still reflected in the floorplan, so its gate strips landed where
the input strips had been and the gate wiring met the input plates. LVS of
``orcette_core`` failed with 13 MIM groups against 14 and the input port
carrying a gate (``signoff extract``). The reflection was dropped, and the
gate channel now joins the met4 gate strips through a met3 block held
1.34 um clear of the capm.

20. Compression point of stage 3 read 10 dB high
================================================

The first model swept each stage alone between its cascade source and load
impedances and gave an input P1dB of -15.25 dBm at tt (sign-off run of
703daa5). A transient power sweep of the whole circuit (``make p1db``) gave
-25.19 dBm at tt, code 0101b. The stages alone were driven by a pure
differential tone; in the whole circuit, stage 2's second harmonic and its
shift of DC reach stage 3's gates in common mode, move its tails and
compress it about 10 dB sooner. The model now sweeps each stage while the
section ahead of it drives it, takes the stage's gain as its output over
its own input, and refers each level to the LNA input. The model bench
then gave -26.06 dBm at tt (``signoff sim`` of the model bench at
tt_27C_1v80, working tree on a12806c). The sign-off run of 5db9d1c gives
-24.46 to -26.89 dBm over the corners, and ``make p1db`` at cf70155
gives -25.07 dBm at tt, -26.21 dBm at ff, -40 C and -24.66 dBm at
ss, 85 C.

21. Common-mode oscillation once the part sat in its package
============================================================

With four bonds of 1 nH and 0.1 ohm on vdd and on vss, the common-mode mu
fell to 0.68 at ss, 85 C, 0.72 at ss, -40 C and 0.77 at tt, near 4.4 GHz
(package exploration, trimmed codes, one shared vss). Every tail, tail MIM,
damper and both bypass banks returned to that one ground, so the stage-3 tail
current flowed through the same bonds as the stage-1 sources and fed the
output back to the input in common mode. The stage-3 tail group (Lt3, its
MIMs and dampers) now returns to a pin of its own, vss3, with four bonds. In
the same exploration the common-mode mu was then 1.02 or more with the bonds
at 0.5, 1 and 2 nH.

22. Stage-3 supply bypass and the mixer's common mode
=====================================================

The stage-3 drains were moved to vdd3, fed from VDD through a poly drop
(note 33). Without a bypass on vdd3 the floating mixer load
left the output common mode on Ld3 in series with twice the drop resistance,
and the CMRR into the mixer fell to 16.8 to 22.4 dB (package exploration,
60 ohm ideal drop, nominal devices). Six bypass plates from vdd3 to vss3
closed the stage-3 loop on the die and the common-mode mu fell to 0.82 near
4.4 GHz at ss. Returned to vss instead, the same plates give a CMRR of 29.9
to 42.5 dB into the mixer and a common-mode mu of 1.02 or more with the bonds
at half and twice their inductance.

23. Model sweep stopped by the ESD diode
========================================

With the package's input pads in the model's input section, the stage-1
power sweep stopped at -10 dBm and above with "timestep too small" at the
input bond (``signoff sim`` of the model bench on the package exploration
netlist, tt). Removing the pd2nw diode from the pad let it finish; a series
resistance of 1 ohm did not, and ngspice's integration options did not
help. The package's input path is now a section of the model of its own,
taken as linear and run only in AC, and stage 1 is swept behind the input
network from the package's output impedance. The operating point of the
sweep decks also warned of a singular matrix at the load's inner node, which
has no DC path where the load is a capacitor, and a 1 Gohm resistor now
gives it one.

24. Input match with the pad, ESD and the new gate contact
==========================================================

On the mirrored core with the package, Sdd11 reached -6.76 dB at ff, -40 C
and -8.68 dB at tt (``signoff sim`` sp, trimmed codes). The differential
input resistance at the band centre was 43 to 60 ohm against 100 ohm: the
gate contacts at both ends took the gate resistance from 4.3 to 1.5 ohm a
side, and the pad and ESD diodes add about 80 fF to each input. Ls went from
0.3 to 0.5 nH and Lg from 12.5 to 13 nH, which gives -10.34 dB at ff and
-13.6 to -14.3 dB at the other corners, and the replica's source resistor
went from 40 to 46 ohm to follow the larger Ls.

25. Passive corners wider than the trim range
=============================================

On the mirrored core at 27 C and 1.80 V, ss with high passives gave
16.47 dB at code 0000b and ff with low passives 17.53 dB at code 1111b
(``signoff sim`` trim). No target then left two codes at each end of both.
The high poly corner raises the loads' Q and the gain, and with the tanks
tuned to 2.44 GHz the MIM corners detuned them alike. Tanks 1 and 2 now
resonate just below the band (plates of 14.6 and 14.7 um), so the high MIM
corner detunes them further than the low one, and a stage-2 load of 130 ohm
gives back the gain. At 27 C and 1.80 V code 2 of every corner is now below
16.04 dB and code 13 above 17.24 dB, and the target went to 16.6 dB.

26. Gain rising with temperature at a held code
===============================================

With the reference wholly proportional to absolute temperature, S21 at a
held code rose 1.0 to 1.6 dB from -40 to 85 C (trim bench, package
exploration netlist), so the cold ends set the S21 margin. A wholly PTAT
current overcorrects the fall of gm with temperature. The reference is now
80 % PTAT and 20 % constant (20 uA at 27 C, +2665 ppm/K), which leaves a
slope of -0.30 to +0.31 dB over the range at every corner, and the
regulator and DAC loops and start-up keep their margins at both ends.

27. Trim supply unchecked at the supply ends
============================================

The trim deck sets the supply to 1.80 V after a header that already sets
the corner's own supply, and checked only its temperature. Once the sp bench
ran at the supply ends for the s21_ends row, a search at the wrong supply
would have passed unseen. The deck now prints the supply too and fails
unless it is 1.80 V.

28. Gate metal shorted to the source rail
=========================================

The first mirrored core failed LVS with d1p and d2p shorted to t2 and t3 and
the gates to s1p and s1n (``signoff extract``). The met3 of the stage-1 gate
straps and of the interstage risers ran up to the top of the gate bus, 0.08
um into the source rail above it. That met3 now stops 0.4 um below the bus.

29. Rail riser across the stage-2 tail
======================================

The stage-2 load's vreg riser and the t2 link both ran on met4 and crossed,
first by placement and again once tank 2 grew, and LVS found t2 shorted to
vreg (``signoff extract``). The riser is now met5, clear of the tank's width.

30. Supply halves left apart
============================

In the mirrored floorplan the halves of vreg, vdd and vdd3 were not joined
across the axis, and LVS found three extra MIM groups and one extra resistor
group. The first met5 bars that joined them passed over tanks 1 and 3, which
are symmetric under a half turn and not a mirror, and outp and outn then
differed by 1.7 fF. The bars now cross over the stage rows, which are mirror
images, and the outputs differ by 0.2 fF.

31. Neutralization weakened by the new gate strap
=================================================

The stage-1 drain risers cross the new met1 strap of the gates' far ends,
which raised the extracted coupling from each drain to its own gate from 4.0
to 13.8 fF, and the neutralization fell from 75 to 60 % of Cgd plus wiring
(``signoff extract``, hand count of the netlist). The plates grew from 3.7 to
4.2 um, back to 76 %, and tank 1 grew with them to hold its resonance.

32. A stale extracted netlist read after a fault build
======================================================

After the neutralization fault was built and reverted, the extracted
netlist under build/extracted still held the faulted core while the GDS was
clean, and one comparison read it. The runs reported in the datasheet each
extract their own netlist, and the crossed plates were checked in them.

33. Stage 3 above its rating at 1.98 V
======================================

At ff, -40 C, 1.98 V a -22 dBm tone gave a peak drain-source voltage of
2.08 V on both stage-3 devices, and the drains sat near the supply even
without a tone, against the 1.95 V range of the kit's 1.8 V models. The
stage-3 drains now return through Ld3 to vdd3, fed from VDD through four
poly resistors and bypassed to vss (note 22), so they sit below the supply
by the stage-3 current times the drop. 60 ohm left 1.899 V at ff on the
package exploration netlist. 80 ohm (l = 4.4 um, about 0.12 mA/um in each
resistor at tt) leaves 1.836 V there, and the drop keeps stage 3 at the
replica's density because its gates do not move. Because the stage-3
current rises under a strong tone and the drop with it, the peak stays
within 8 mV from -34 to -22 dBm (stress bench at ff, package exploration
netlist).

34. The peak settles after the tone starts
==========================================

In the first 20 periods of the tone the peak drain-source voltage at ff
was 1.946 V, and after 385 ns 1.899 V (stress bench, 60 ohm drop, package
exploration netlist). Under the tone the stage-3 current rises and vdd3
falls as slowly as the rail and the stage-1 gate bias settle. The bench
holds the tone for 250 ns and prints what drift is left, and prints the
peak over the whole run beside the settled one. No row holds that onset
peak, which lies 60 to 75 mV above the settled value.

35. Hand-run decks without the kit's start-up file
==================================================

A scan deck of every device's terminals, run by hand in a stress run's
folder, put the stage-3 peak 23 mV above the bench's and VREG 28 mV low at
ff, -40 C on the schematic. It ran without the ``.spiceinit`` that signoff
gives each run, whose ``ngbehavior=hsa`` changes how the kit's W and nf are
read (note 7). Run with ngspice pointed at the run's start-up file, the scan
matched the bench to 0.1 mV.

36. Common-mode drift grows with the drop
=========================================

With 80 ohm in place of 60 ohm the cm_ringing figure at ss, -40 C rose from
0.47 to 0.62 mV (tran bench, package exploration netlist). About 90 % of it
is a slow common-mode drift at the outputs, the stage-3 current still
settling through the drop, and only 0.06 mV is ringing. A drop of 103 ohm
would have brought ff to 1.765 V but ss near 0.8 mV of the 1 mV row, so
80 ohm was kept.

37. The trim DAC's logic across the whole supply
================================================

At 1.98 V every inverter and switch of the trim DAC saw 1.98 V between two
terminals for some code: gate to source when on, drain to source or gate to
drain when off (device scan of the stress run at the four corners, on the
schematic). The inverters and pull-ups are now nfet_g5v0d10v5 and
pfet_g5v0d10v5. A thick-oxide pass device did not turn on at ss, -40 C,
1.62 V with the cascode bias at 0.65 V: with 10 mV across it the nfet
passed 3 nA and the pfet 1 pA. The pass devices are native nfet_03v3_nvt,
which pass 5 uA there. No 1.8 V device now sees more than 1.95 V, the noise
figure is the same to four decimals, and start-up and both loops keep
their margins.

38. Tone level not taken from a row
===================================

The tone level of the tran bench could not be set with ``--at pin=-25``,
because the deck aligns its line as ``.param pin  = -40`` and the bench
builder matched only one space before the equals sign. It now accepts the
aligned form, with tests.

39. Model compression with ideal rails
======================================

After the package went in, the model gave an input compression point of
-13.3 dBm at ss, -40 C and -16.5 dBm at ss, 85 C (model bench, extracted
core), where the whole circuit compresses by 1.27 dB at -22 dBm (stress
bench at 1.62 V). With the bonds at 0.01 nH the whole circuit's gain rises
by 0.66 dB at -22 dBm instead, as the model's stage 3 did. The compression
comes from the common-mode even-order currents of stages 2 and 3 through
the ground bonds, which the section runs held ideal. Each section's grounds
now reach the bench's ground through the package's bonds, with VREG, the
replica node and vdd3 held on the die's vss, and the model gives -25.7 dBm
at ss, -40 C.

40. A gate-resistance slip no longer caught
===========================================

With the gates contacted at both ends the gate-resistance estimate is
1.5 ohm, and the planted decimal slip to 15 ohm left the model's S21 at
16.33 dB or more (``signoff run --only faults``): the trim search had codes
enough to make up the loss. The model's planted fault is now the source
inductors entered as 5 nH instead of 0.5 nH, which takes the model's S21
to 11.6 dB at tt and 9.1 dB at ff with the code at 1111b.

41. Mismatch used up the trim range
===================================

With 30 mismatch samples at code 1000b, S21 spread from 14.44 to 19.31 dB
at tt and from 11.11 to 17.79 dB at ff, -40 C (cmrr bench, extracted core),
against a DAC range of about 4.9 dB. The replica was one stage-1 unit (VGS
sigma 3.0 mV against stage 1), and the regulator's 1.75 um2 mirror gave an
offset sigma of 3.8 mV. The replica is now four units in one island on the
axis of the stage-1 array, with a dummy at each end. The regulator's pair
is 80/4 and its mirror 80/1. The DAC has five bits over a base of 32. At
the midscale code 10000b, which draws the current that 1000b drew before,
S21 now spreads from 16.41 to 18.82 dB at tt and from 13.79 to 17.02 dB at
ff, and no sample needs a code outside 9 to 26 (cmrr bench with
``--at code=16 --samples 30``, extracted core).

42. A figure name voided its run
================================

A cmrr deck that printed ``vreg_error_mv`` failed every sample, because the
bench runner voids any ngspice run whose output holds the word "error". The
deck now writes the operating point to its own raw file, and the post
prints the figure.

43. Gate lifts off the neutralization plates
============================================

The wider replica moved each stage-1 half 5.35 um out. Its inner gate lift
then missed the neutralization plate, and LVS reported gp and gn split. A
met3 jog on each side joins the lift to the plate, mirrored about the axis.

44. Pair headroom at the top code
=================================

With the 64-unit range the rail carries 8 mA at code 11111b. With a 160/2
pair, xm2 kept only 0.077 V above VDSAT at ss, -40 C, 1.62 V. The pair is
now 80/4, whose higher VGS lowers the tail, and the pass device has eight
instances instead of six. xm2 now keeps 0.112 V. A mirror at L=2 was
rejected, because its VSG there is 1.22 V.

45. DAC amplifier tail at ss, -40 C
===================================

The DAC amplifier's tail sink sat 0.077 V above VDSAT at ss, -40 C,
1.62 V. Its input pair is now eight fingers of the gm/ID 22 width, which
lowers the pair's VGS by about 40 mV. The tail now keeps 0.117 V, and the
DAC loop keeps at least 11.5 dB of gain margin.

46. Supply ripple through the bypass resonance
==============================================

The bare supply bank (15.2 pF, with 7.6 pF more behind Rd3) resonated with
the vdd and vss bonds near 1.7 GHz. At 1 nH bonds the die's vdd rose 14 dB
over a ripple on the board's supply at ss, 85 C, and the output common
mode 6.3 dB. Each half of the bank now sits behind 14 poly units, 3.6 ohm
for the bank, and the output common mode stays 6.6 dB or more below the
board's ripple at every corner. The resistance is below the bonds' 5.7 ohm,
because a resistor in this bank also lowers the common-mode rejection at
ff: 2.6 dB at 3.6 ohm and 3.5 dB at 6.4 ohm.

47. Common-mode mu with 3 nH bonds
==================================

Four coupled bonds act as four uncoupled bonds of 2.1 to 2.3 nH. At 3 nH,
with the output ports on the board's ground, common-mode mu fell to 0.96
at 5.6 GHz (ss, 85 C). The die, with vdd, vss, vreg and vdd3 tied by the
MIM banks, moves on its eight bonds under the output ports' common-mode
current, and the movement reaches the input common mode, which is almost
lossless there. Snubbers from vdd or vdd3 to vss did not damp it (0.96
and 0.997). Lowering the output resistors from 400 to 300 ohm a side lifts
mu to 1.018 at ss, 85 C for 0.27 dB of S21, which the trim recovers.

48. Damping in the stage-3 bypass costs the mixer's rejection
=============================================================

A resistor in series with the vdd3 bank damped the mode of note 47 best
(6.4 ohm gave 1.18), but the bank and Ld3 form the output's common-mode
trap at 2.44 GHz, and the least CMRR of 30 samples at ff fell to 26.5 dB.
The vdd3 bank is left bare.

49. A bench parameter through ngspice's .if
===========================================

The output ports' return was first chosen with ``.if`` in
``bench/ports.sp``, and every kit parameter became undefined. Two
resistors of 1 mohm and 1 Tohm, exchanged by the parameter ``outref``,
choose it instead.

50. Bank nets named by position
===============================

The two halves of the supply bank match either way round, so the
extraction names their nets by position, and the model refused them as
nets of no section. A net that only capacitance ties to anything but the
rails is now taken as vdd in the sections.

51. Transient stopped by the input diodes' model
================================================

A 0 dBm tone at ff, -40 C, 1.98 V stopped the transient at 1.94 ns with
"timestep too small" at iref. The reference current was not the cause. With
its expression replaced by a constant source the run stopped at the same
instant, and a 1 pF capacitor on iref or on vss only moved the named node to
a trim pin or a bond. Without the pw2nd diodes of the input pads the run
went through. A pw2nd diode alone, ramped through 10 ohm, stopped as its
forward bias passed 0.1 V. In ngspice 45 the kit's pw2nd model steps its
junction charge by 0.80 fC there (32 um2, 72 um of edge) while its
capacitance stays continuous. The step grows with the perimeter and
vanishes with cjsw = 0, and pd2nw steps by -0.26 fC at 0.37 V forward at
27 C. No earlier bench drove an input pin 0.1 V below vss. The overload
bench sets cjsw = 0 on the four diodes with ``altermod`` and puts their
sidewall capacitance back as linear capacitors (2.2 fF for pw2nd at 0 V,
4.6 fF for pd2nw at -1.8 V, at 27 C). The package and the other benches
are unchanged.

52. Stages 1 and 3 above their rating under a strong tone
=========================================================

A 0 dBm tone puts more than 1.95 V between the stage-1 gate and drain at
both corners of ``make overload``, for as long as it lasts. The input match
steps the source up about 2.2 times at the gates, and the gate rises as the
drain falls. At -3 dBm the figure is 1.78 V. At ff, stage 3 is over the
rating for a few ns as a tone starts, because the outputs idle at 1.81 V
and vdd3 falls only as the stage-3 current rises. Its peak settles to 1.56
to 1.72 V within 25 ns. Both need either a clamp at the input or a lower
idle drain level, which moves gain, noise and the stage-3 rows, so neither
was made, and both stand in ``signoff/pending`` with their figures.

53. Detector change below the offsets at -45 dBm
================================================

A square-law device at the pads changes its output by well under one
percent at -45 dBm, far less than the Vt mismatch of two detectors. Chopping
alone could not close that gap with the signal so small, so each chain
now amplifies about 10 times in two resistor-loaded stages ahead of its
detector. The swap puts each chain on both taps, so their gain mismatch
cancels along with their offsets.

54. Numerical error as large as the detected difference
=======================================================

With ngspice's default vntol of 1 uV the two phases of one decision differed
by a numerical error as large as the signal, tens of microvolts on a 1 V
node. The decision bench sets vntol to 1 nV. A 40 ps step, ten points a
tone period, moved the comparator's input at the latch edge by under
0.1 mV against a 20 ps step and halves the run.

55. Phase A too short to settle
===============================

With phase A cut to 10 clock cycles the comparator's input at the latch
edge moved from -1.1 mV to +12.8 mV in one mismatch sample, because the
detectors' step from their operating point had not settled and the chop
cannot remove a drift. The decision bench keeps 20 cycles, and the logic
32, which also covers the rail's slow tail after an MSB step.

56. Rail tail after a code step
===============================

After an MSB step of the DAC the rail settles most of the way in about
100 ns and then moves another 2.6 mV over 500 ns, about two codes, while
the DAC's mirror gate recovers from the cascode switching. The search waits
32 cycles at 50 MHz before each comparison.

57. Double clock edges through the bridges
==========================================

An adc_bridge with in_low 0.6 V and in_high 1.2 V gives an unknown value
between them, and Icarus counts 0 to x and x to 1 as two rising edges, so
the search ended after 171 cycles. The bridges into the logic use one
threshold at half the supply.

58. Code after reset in search mode
===================================

The mode synchroniser first reset to 0, so for a cycle after each reset the
code showed the pins (00000b) before the search's midscale. It now resets to
1, and the code holds 10000b from reset in search mode.

59. Balance on the pad voltage
==============================

The input tap reads the voltage at the pads, which is the incident wave
times |1 + S11|. That factor is 0.85 at tt but 0.75 at ff, -40 C, 1.98 V
and 0.89 at ss, 85 C, 1.62 V, so the fixed plate ratio of 41 / 5 lands on a
different S21 at each corner. The search through simulated decisions
finds S21 within 0.25 dB at tt (30 samples) and 0.39 dB high at ss, -40 C,
but 0.63 dB high at ss, 85 C and 0.92 dB low at ff (nominal devices, at
-45, -40 and -30 dBm alike). This is the first attempt at the row. A tap
that reads the incident wave, or a balance that follows the input match,
is needed; neither was made, and the rows stand in ``signoff/pending``.

60. Whole loop wrong on its first decision
==========================================

The whole loop at tt found 10000b (17.50 dB) where the pin search and the
decisions bench find 01101b. Every decision after the first was right for
the code tried. The loop runs 16 settle and 4 chop cycles to fit CI (the
logic's defaults are 32 and 8), and its first comparison came 320 ns after
en rose, while the decisions bench starts each decision with the
detector and comparator already on.

The cause was traced with a copy of the decision bench that starts from
the standby operating point and raises en and az together, as the logic
does, with the tap tones of 10000b at tt and the loop's 16 and 4 cycles
(schematic, run loop/trace). The comparator's reset level had to charge
its 2 pF and the eight 0.5 pF storage plates through 74 kohm, and also
take up the charge of the detector outputs, which fall 0.95 V from vdd
behind the stage-1 plates. It settled with a time constant of about
0.65 us and stood at 0.50 V instead of 0.98 V when az fell. The detector
outputs (240 kohm on 0.6 pF, 144 ns) were still 0.29 V high at that point
and fell another 0.3 V in the chop, which pulled the floating stage-1
gates down to 0.23 V. Every comparator stage was then cut off, so the
latch input at the latch edge was under 1 uV instead of the +246 mV of
the same decision started with the detector on, and q stayed low, which
keeps the bit. The detector bias (500 kohm on 0.5 pF and the coupling
plates) came within 10 mV after 226 ns and only delayed the outputs
further.

The fix is in the bias networks and the logic. The reset divider was cut
tenfold to 11.8 and 16.5 kohm, which draws 60 uA while en is high. The
detector reference now runs 10 uA into a diode four times as wide, at the
same bias voltage, and its plate is 0.1 pF instead of 0.5 pF. That plate's
noise reaches all four detectors alike and cancels in the comparison. The
logic gained a wake phase of WAKE_CYCLES (8 by default, 4 in the loop
bench) with en and az high ahead of the first bit, which covers the
detector outputs' own 144 ns. From standby the latch input at the latch
edge is now +245.7 mV against +246.5 mV with the detector on at 10000b,
and -61.6 mV against -59.1 mV at 01101b. The circuit changes alone give
+230.4 mV at 10000b, and the old circuit after 32 wake cycles only
+157 mV. With en high the pair and comparator draw 0.72 mA instead of
0.66 mA at tt. Their off current is unchanged at tt and 0.01 uA higher at
ff, 85 C, 1.98 V.

At ss, -40 C, 1.62 V, with the tt tones in the same decks, the standby
decision still read 34.4 mV against 44.9 mV after 8 wake and 16 settle
cycles, because the detector outputs settle more slowly there. The logic's
32 settle cycles give them twice that time, but this was not run.

With the fix the whole loop at tt found 01110b, one code above the pin
search's 01101b, at 16.925 dB S21, an error of +0.32 dB (``signoff sim``
of the selftrim bench, extracted core and the other blocks from their
schematics, run loop/selftrim1). The decisions bench at tt still finds
01101b (run loop/decisions1).

61. Detector and comparator first cuts
======================================

A single RF stage gave a gain of 3.9, and the tap reached its gate at only
0.70 of its amplitude through a 2 kohm switch, so a second stage and lvt
switches were added. Six-micron switches moved Sdd11 by +0.145 dB at ss,
85 C and were cut to 3 um. L = 0.15 mirrors ran 60 % high from DIBL until
the tails sat at the reference's drain voltage. The detectors' flicker
noise gave 2.0 dB sigma at -45 dBm at tt until they ran in deep weak
inversion at 1.8 uA. The comparator's hold pair could rest metastable in
the standby operating point and draw 34 uA, so en low now clears q.
Unequal loads on the latch outputs decided wrong at a 17 mV input until
equal buffers and a NOR set-reset pair replaced them. 3 pF storage
capacitors on the 240 kohm loads took 0.7 us to settle and were cut to
0.5 pF.

62. Self-trim benches not shortened
===================================

The decisions bench and the whole loop carry most of the CI time, so a
shorter phase A and a longer step were tried. Plain ngspice runs of eight
decision decks that a ``signoff sim`` of the decisions bench wrote (tt and
ss, -40 C, 1.62 V, three samples, the ends and both levels, detector and
comparator from their schematics) were set against the smallest latch
input of that run, 1.2 mV among its 100 decisions.

Phase A is not settled at 20 cycles on the circuit of commit aa53aa5,
before the bias changes of design note 60. From 20 to 48 cycles the latch input
of one ss, -40 C sample at code 10000b moved from +2.73 mV to -1.59 mV,
which flips the decision, and 64 cycles gave -1.54 mV. 16 cycles moved the
small inputs by up to 0.98 mV, 12 cycles by 3.0 mV, and 8 cycles flipped a
decision at tt, -40 C, 1.62 V. With 8, 12 and 96 cycles some runs stopped
with a time step too small at the az edge (node ``xdet.en_b``).

The 40 ps step is not converged either. Against 20 ps it moved the small
inputs by up to 0.46 mV and the large ones by up to 4 %. 50 ps moved them
by 0.74 mV, 80 ps by 2.6 mV and method=gear by 2.4 mV, and bypass=1 moved a
104 mV input by 20 mV. KLU, vntol=1e-8 and abstol=1e-11 left every input
unchanged and saved nothing, since three Newton iterations a time point and
the model load (7.2 s of a 9.8 s run) do not depend on them. The whole loop
at tt with a 40 ps step (``signoff sim``, extracted core) ran 713 s against
1303 s but flipped its fourth decision and found 10011b for 10000b.

Both benches keep their phase lengths and steps. The decisions bench now
sets the pins by alter and reads the tap levels from the AC run's kept
operating point. In ``signoff sim`` runs of that bench with three samples
at tt and at ss, -40 C, 1.62 V (extracted core) this cut the AC step at
each code after the first from 2.4 s to 1.3 s and the mean run from 72 s
to 67 s on a shared machine, with the same decision decks and latch
inputs. The unsettled phase A bears on the missed selftrim_error rows at
ss, -40 C and was not traced further.

63. Input tap on the pads and the stage-1 sources
=================================================

This is the second attempt at the selftrim_error rows (design note 59).
AC runs of the whole circuit with the detector on, at the four corners and
the four supply and temperature ends of tt (schematic, outside the
sign-off), gave the tone at the pads, gates, sources and drains at five
codes, and from them the S21 at which a balance on each reference lands.
On the pads alone the landing points spread over 1.53 dB. The pads plus a
quarter of the gate voltage at 120 degrees follow the incident wave to
0.01 dB, but 2 fF on each gate moved Sdd11 by 0.2 to 0.3 dB, so the gates
cannot be tapped.

A resistor from the opposite source into the input tap was meant to add a
term in quadrature. In the circuit it acted near 180 degrees, and the
balance at ss moved by 1 dB between -40 and 85 C, so it was dropped
without the cause being found. Plates from the same-side source in equal
parts with the pad plates bring the spread to 0.54 dB in the AC runs, with
ss, 85 C highest and tt at -40 C, 1.98 V lowest. Summing both on one node
coupled each pad to its source through 120 fF with en low, so each branch
now has its own switch. Branches of unequal plate count behind equal
switches moved the balance by 0.17 dB from -40 to 85 C through the
switches' RC, so every branch (pad, source and two output halves) shows
24 units. The switches now sit at ground behind coupling plates, with the
whole supply as overdrive, against the on-resistance mismatch at ss,
-40 C (review row E8).

``signoff sim`` of the decisions bench with 30 samples on commit cf4e6fa
(extracted core, other blocks from their schematics, before the bias
changes of note 60) found S21 errors of -0.53 to +0.03 dB at tt (one
outside), -0.46 to +0.91 dB at ss, 85 C (nine outside), -0.15 to +0.24 dB at
ss, -40 C and -0.32 to -0.02 dB at ff, against -0.14 to +0.23, +0.29 to
+0.77, -0.59 to +1.13 and -1.19 to -0.86 dB before. The nominal device at
ss, 85 C lands +0.35 dB high. Its samples spread over 1.4 dB. With the tone
held at the nominal level, the latch input of the detector pair and
comparator alone moved by a standard deviation of about 0.18 dB over 12
seeds. The rest of the spread, which includes the LNA's own mismatch seen
through the taps, was not traced. The rows stay in ``signoff/pending``.


64. Latch offset at ss, 85 C and the MIM corner in the input match
==================================================================

This is the third attempt at the selftrim_error rows (design notes 59 and
63). The sample folders of the decisions bench in the clean-clone CI run
of commit 842828a (extracted core, other blocks from their schematics)
were read at every code that each search tried: the tone at the taps, the
decision, and the differential latch input at the latch edge. Between the
two codes whose decisions differ, the latch input was interpolated to zero
to give the S21 at which each sample's balance lands.

Two causes came out. First, the latch input moves 115 mV for a dB of gain
error at tt, 65 mV at ss, -40 C and 822 mV at ff, but only 17 mV at ss,
85 C, where the detected power is least and the three comparator stages
gain least (about 70 against 110 at tt in one decision deck). There, 22 of
the 150 decisions went against the sign of the latch input, so the
latch's own offset, which the auto-zero does not store, decided them. This
gave most of the 1.4 dB spread at ss, 85 C: 0.15 dB standard deviation of
the landing point, against 0.04 to 0.05 dB at the other corners. A fourth
resistor-loaded stage with its own storage plates, as stage 3, now sits
before the latch. In a ``signoff sim`` of the decisions bench at ss, 85 C
with five samples on commit 3c93b1c, the latch input moves 64 mV a dB,
no decision goes against its sign, and the landing points spread by
0.06 dB.

Second, the nominal landing points were -0.03 dB at tt, +0.21 dB at ss,
-40 C, +0.53 dB at ss, 85 C and -0.03 dB at ff, with the tt ends between
-0.14 and +0.01 dB. AC runs of the whole circuit at tt with one model
group changed at a time (outside the sign-off) traced the ss shift to the
MIM corner: the high MIM corner alone moved the landing point by
+0.33 dB and the low one by -0.21 dB, the resistor corner by -0.06 dB, and
the slow transistors alone by +0.09 dB. With the detector's own plates
held at their typical value the shift was the same, so it is the LNA's
input match (the input coupling and the neutralising plates of stage 1)
that moves with the MIM corner, and a plate divider cannot follow it.
Three of the shunt units of each output branch are now a pfet gate, held
in inversion from vdd, which does not follow the MIM corner, and the input
tap takes 34 pad and 14 source plates instead of 24 and 24. Over a grid of
two to eight gate units and 0 to 14 plates moved, in the same AC runs at
the four corners and the four ends, three units and ten plates gave the
smallest spread: -0.15 to +0.02 dB about tt, against -0.16 to +0.54 dB
before. The balance now lands 0.27 dB above the target at tt, about half
a code step, so the code found (the largest code below the balance) lies
within a code step below it.

The switch on-resistance was tried first as the corner-following element,
with narrower input switches than output switches. It moved the landing
points by less than 0.05 dB, since the switches are small against the
branch impedance, and was dropped.

In a ``signoff sim`` of the decisions bench on commit d793375 (extracted
core, the other blocks from their schematics), the 30 samples lie within
-0.09 to +0.23 dB at tt, -0.18 to +0.14 dB at ss, -40 C, -0.32 to +0.49 dB
at ss, 85 C and +0.05 to +0.35 dB at ff, -40 C; the ends of tt within
-0.03 to +0.17 dB and the nominal devices at -45 and -30 dBm within +0.02
to +0.20 dB. Every row is met; the sample furthest out, at ss, 85 C, lies
0.014 dB inside the window. At ss, 85 C the latch input still moves only
57 mV a dB (median), three decisions of 30 samples went against its sign,
and the landing points spread by 0.13 dB, against under 0.05 dB elsewhere.

``make selftrim`` on the same commit runs the whole loop with 16 settle
and 4 chop cycles. It lands one or two codes above the pin search at every
point, +0.69 dB at ss, -40 C and +0.63 dB at ss, 85 C, which the decisions
bench does not show. The rail takes about 500 ns after an MSB step (review
row E3), more than the bench's 320 ns of settling, so the loop trims a
gain that is still rising. With 32 settle cycles, as the logic has
(``signoff sim`` of the selftrim bench with ``--at settle_cycles=32`` on
commit d793375, 4 chop cycles), the loop at ss, -40 C finds 01110b,
+0.39 dB, against 01111b, +0.69 dB, with 16; at tt it finds 01110b,
+0.32 dB, either way, and at tt, -40 C, 1.98 V 01110b, +0.39 dB. The same
run at the other five points, six side by side, reached the bench's
45-minute stop. It stands as the open item selftrim_corners.

The clean-clone CI run on record for commit 842828a failed in its spec
group after 3264 s. A clean-clone run of the same commit here passed with
the whole loop at 27.5 minutes against the bench's 30-minute stop, so the
recorded failure was most likely that stop (its log shows only the tail).
The bench now stops at 45 minutes; a 40 ps step was tried again to shorten
the loop and found 10000b, +0.90 dB, at tt, so the step stays at 20 ps.
