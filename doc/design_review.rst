..
   ----------------------------------------------------------------------------
   design_review.rst   review findings on the Orcette plan and their cover
   ----------------------------------------------------------------------------

=======================
Orcette design review
=======================

The plan was reviewed twice before the circuit was built, by reading and hand
calculation. The first review gave findings R1 to R11. The second gave cases
S1 to S4, each of which was then checked by the shortest simulation that
would show it. B1 to B3 were found while the first cut was built and changed
the plan. C1 to C3 come from the review of the first cut, before the core was
drawn. D1 to D6 come from a review of the extracted circuit, which found
that the benches judged it with an ideal ground, no input pad and no
package. F1 to F3 come from a review of the packaged circuit, which found
that the rows judged mismatch, the bonds and strong signals at nominal
devices, uncoupled bonds and small tones. Figures of rows R, S and B are
from the ``signoff run signoff/orcette.toml`` of the first cut on the
schematic, figures of rows C from the ``signoff run`` of the first drawn
core, figures of rows D from the ``signoff run`` of commit d8c5482 with the
package in every bench, the mirrored core extracted and the regulator, DAC
and inductors from their schematics, and figures of rows F from the
``signoff run`` of commit f731bb0, built the same way, unless a row names
another run. E1 to E9 were met while the self-trim was built, and their
figures come from ``signoff sim`` runs at tt of commit 1d4cdb5 and from the
one-decision bench with nominal devices.

1. Findings
===========

The findings, their fixes and the checks that cover them are listed in the
following table. Rows named in the last column are ``signoff`` rows of
``signoff/orcette.toml`` or its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 32 9 30 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Stage 3 has VGS = VREG but VDS near VDD, so DIBL raises its current
       1.3 to 2 times at L = 0.15 um and power and supply sensitivity grow.
     - serious
     - Sized from tables at VDS = VDD. L = 0.4 um, the shortest length with at
       most 5 % over 1.62 to 1.98 V at every corner (3.4 % at tt, 4.4 % at ff).
       Its current is measured. The peak VDS at ff, 1.98 V was above the
       1.95 V model range until the stage-3 supply drop of D1.
     - rows power, gain_spread, stage3_supply; tran prints stage3_ma and
       stage3_vds_max_v
   * - R2
     - The rail is loaded by diode-like stages, about 60 mS at DC and only
       stage 2 above the Rbias Cg1 corner, so a loop designed for a current
       sink crosses too high with too little margin.
     - serious
     - Loop designed on Y(s); crossover 2.9 to 3.5 MHz, DC loop gain 33.1 dB
       or more, VREG within 0.52 mV of the replica.
     - rows regulator_phase_margin, regulator_gain_margin,
       regulator_crossover, regulator_dc_gain, rail_error
   * - R3
     - Codes other than 1000b were never run, and the rail load spans 2.8 to
       7.0 mA.
     - serious
     - The loop and startup benches run 0000b, 1000b and 1111b and print the
       worst. The regulator was run alone at ff, 85 C, 1.62 V with a stand-in
       load (tail VDS 0.20 V). The sp and noise benches of the whole circuit
       ran there with the extracted core in ``make crossings``.
     - loop and startup benches; ``doc/crossings.rst``
   * - R4
     - Inductor DC drops pull the stages off the replica density, and a bare
       tail ties its rejection to its drop.
     - serious
     - Every inductor under 5 mV (largest 4.73 mV). Rrs = 40 ohm in the
       replica. Stages 2 and 3 sized at their real VGS. Stage-2 and stage-3
       tails resonated, stage-1 tail damped (S1). Density error at tt:
       stage 1 1.000, stage 2 0.961 of the replica-scaled current.
     - rows inductor_drop, stage1_density, stage2_density, cmrr, s21
   * - R5
     - The trim bench missed two supply and temperature crossings and its
       target sat off the typical gain.
     - serious
     - Code set at 27 C, 1.80 V and held at all four crossings. The target is
       19.0 dB, 0.3 dB below the typical gain at 1000b, because the fast
       corner reaches no more than 19.0 dB (design note 11).
     - rows gain_spread, gain_spread_untrimmed
   * - R6
     - Ports and loads on DC-coupled nodes draw DC current.
     - serious
     - Output ports behind bench DC blocks; the mixer is one floating 100 ohm
       resistor; the inputs carry no DC behind Cin. Operating points read once
       (section 2).
     - row power; section 2
   * - R7
     - Too little stage-1 gain lets stage 2 add noise.
     - serious
     - 2 Vd1 / Vs is 22.9 dB at tt. Lg includes Cin and Cgd. The stage-2 and
       output loads do include poly resistors, for S2; the noise figure is
       2.87 dB at tt and 3.25 dB at worst, so their noise was accepted.
     - rows stage1_gain, nf_typical, nf, nf_stretch
   * - R8
     - Tail tanks can make a stage unstable in common mode while the
       differential mu stays above one.
     - serious
     - The stability figure is the smaller mu of both modes over 0.1 to 20 GHz.
       Common-mode mu is at least 1.046 at every corner.
     - row lna_stability
   * - R9
     - A -22 dBm compression point cannot be reached; a DC sweep reads high.
     - minor
     - Budget -27 dBm from the model. The model is not built yet.
     - pending: model
   * - R10
     - The trim step was 0.5 dB.
     - minor
     - Irep = Irep0 (40 + code) / 48, measured within 0.03 % of the ideal ratio
       at five corners on the DAC alone.
     - row gain_spread
   * - R11
     - 20 pF of bypass needs unit plates.
     - minor
     - Bypass and input MIMs are repeated plates (18 of 25 x 25 um, 22.8 pF
       nominal, 20.0 pF at the low corner). Drawing is pending.
     - pending: orcette_core
   * - S1
     - The resonated stage-1 tail makes the inputs oscillate in common mode
       near 3 GHz.
     - serious, held
     - Confirmed in an exploration run: common-mode input reflection 3.4 and
       mu -1.4 near 3 GHz. Ct1 removed, 25 ohm of poly across Lt1. A 20 mV
       common-mode kick was added to the tran bench.
     - rows lna_stability, cm_ringing
   * - S2
     - MIM variation detunes Q = 10 drain tanks by more than the budgets allow.
     - serious, held
     - Loaded Q near 4 at d1 and 3 at d2 by poly resistors. With typical
       devices and only the MIM corner moved, S21 falls by 1.15 dB at
       +11.5 % and 0.09 dB at -11.5 % (sp bench deck, tt, 27 C). The detuning
       is part of the corner rows.
     - rows s21, gain_spread
   * - S3
     - The CMRR row loads the common-mode output with 25 ohm, which the mixer
       does not.
     - serious, held
     - The cmrr bench also computes the CMRR into the floating 100 ohm
       resistor from the same four-port data and prints the lower of the two.
       With the present loads both give the same least sample (36.5 dB at ff).
     - rows cmrr, cmrr_mixer; test_mixedmode.py
   * - S4
     - The startup row passes when the rail settles at a wrong voltage.
     - serious, held
     - Settling is taken against the replica's voltage, and a rail that ends
       more than 1 % off fails the bench. The final error has its own row.
     - rows startup, rail_error; test_post.py
   * - B1
     - Below its resonance the inductive stage-1 load reflects a negative
       conductance through Cgd: |Sdd11| 1.04 near 2.1 GHz.
     - serious
     - Cross-coupled 30 fF MIMs neutralize 80 % of Cgd (design note 4).
     - row lna_stability
   * - B2
     - A loop cannot be broken at a pin that is both the output and the
       feedback input of the regulator.
     - serious
     - The regulator senses the rail on its own pin, tied to the rail at the
       top level. The loop bench repeats the top level with the probe in the
       sense line.
     - loop bench; test_post.py
   * - B3
     - Without the kit's ngspice start-up file the tables put VGS 14 to 20 mV
       low.
     - serious
     - The tables are run beside the kit's ``spinit``, and every figure comes
       from signoff, which loads it.
     - make tables; make sizing
   * - C1
     - The trim DAC's mirror-gate amplifier is a feedback amplifier whose
       stability was not shown.
     - serious
     - The sense input's gate got its own pin, joined to sense at the top
       level, and the loop bench breaks the loop there with Tian's probe at
       codes 0000b, 1000b and 1111b. Phase margin 69.7 to 71.9 deg, gain
       margin 12.4 to 13.3 dB over the four corners.
     - rows dac_phase_margin, dac_gain_margin
   * - C2
     - At ff the trim search chose code 1110b of 1111b against a 19.0 dB
       target on the schematic, and extraction lowered the gain of every
       corner by about 1.9 dB, so ff ran out of codes.
     - serious
     - The tanks were retuned to the extracted capacitance and the target
       went to 16.4 dB, with the sp, noise and tran benches at the corner's
       trimmed code (design notes 15 and 17). The codes chosen are 0101b at
       tt, 0010b at both ss corners and 1101b at ff.
     - row trim_headroom (at least two codes at each end)
   * - C3
     - The gate resistance estimate was an ideal resistor inside
       ``orcette_stage1``, which cannot pass LVS once the core is drawn.
     - moderate
     - The estimate moved to the top level in series with Lg, in the same
       loop, and was recomputed from the drawn array at 4.3 ohm a side
       (design note 18), and at 1.5 ohm a side once the gates were contacted
       at both ends (D6).
     - LVS of ``signoff/orcette_core.toml``; rows nf, s11
   * - D1
     - At ff, -40 C, 1.98 V, code 1101b, a -22 dBm tone gave a peak VDS of
       2.08 V on both stage-3 devices (1.99 V at -40 dBm), above the 1.95 V
       of the kit's 1.8 V devices. The trim DAC's static inverters and
       switches saw the whole 1.98 V supply between two terminals.
     - serious
     - The stage-3 drains return through Ld3 to vdd3, 80 ohm of poly below
       VDD and bypassed to vss (design notes 33 and 34). Peak VDS 1.804 V and
       drain to substrate 1.813 V at ff with a -22 dBm tone at 1.98 V, past
       every corner's compression point. The DAC's static logic is
       thick-oxide and native (design note 37). A scan of every device at
       1.98 V found no 1.8 V device above 1.95 V.
     - rows stage3_rating, stage3_body_rating (stress bench, every corner
       at 1.98 V); device scan outside CI
   * - D2
     - Every tail, tail MIM, damper and both bypass banks returned to one
       vss. With 0.2 nH and 0.1 ohm from vss to ground the common-mode mu
       fell to 0.80 at 4.57 GHz at ss, 85 C, 1.62 V, and to about 0.6 with
       0.5 nH on vss and vdd.
     - serious
     - Bonds of 1 nH and 0.1 ohm in every bench, four on each supply and
       ground net. The stage-3 tail group returns to its own pin vss3; the
       stage-3 supply bypass goes to vss, since to vss3 it oscillated
       (design notes 21 and 22). Common-mode mu 1.022 or more with every
       bond at 0.5 and 2 nH. The lowest mu below 10 GHz is printed beside
       the sweep's, 1.0064 or more, in differential mode at 10 GHz.
     - rows lna_stability, cm_stability_bonds; figure sp.mu_below_10g_min
   * - D3
     - The inputs had no pad or ESD load. 100 fF on each input took the worst
       Sdd11 from -9.22 to -8.95 dB at ff, and 200 fF to -8.66 dB.
     - serious
     - A 50 fF pad and kit ESD diodes on each input (about 66 fF more at
       tt), behind a 1 nH input bond. Ls 0.5 nH and Lg 13 nH (design note
       24). Largest Sdd11 -10.34 dB at ff and -13.6 to -14.3 dB at the
       other corners.
     - rows s11, s11_stretch; ``doc/crossings.rst``
   * - D4
     - The two sides were drawn differently. Extracted p / n: output to vss
       45.7 / 38.3 fF, stage-2 drain to stage-3 drain 9.7 / 14.0 fF,
       stage-1 source to the opposite gate 3.5 / 0.4 fF. The least CMRR
       sample fell from 36.5 dB on the schematic to 26.2 dB.
     - serious
     - The p and n halves are drawn as mirror images about one axis
       (design notes 28 to 32). The largest p/n difference of a signal net's
       wiring capacitance is 0.73 fF (0.59 %, at d1). The CMRR bench runs at
       the trimmed code, and its least sample of 30 is 34.46 dB (ff).
     - rows pn_symmetry (symmetry bench), cmrr_least, cmrr, cmrr_mixer
   * - D5
     - The gain rose 1.1 to 1.9 dB from -40 to 85 C at a held code, so -40 C
       set the S21 margin, and crossings at the supply and passive ends
       (ff with high passives and sf, both at -40 C and 1.62 V) lay within
       0.2 dB of the 15 dB row.
     - serious
     - The reference is 80 % PTAT and 20 % constant (design note 26). The
       tanks were tuned so that every passive corner fits the trim range
       (design note 25). S21 is 16.28 dB or more at the 16 supply and
       temperature ends of the four corners.
     - row s21_ends; ``make crossings`` over 32 end crossings
   * - D6
     - The stage-1 gates were contacted at one end (4.3 ohm a side, 0.26 dB
       of NF and 0.4 dB of S21), and Magic counted the met4 over each MIM
       plate as wiring, so the tanks were tuned to capacitance that silicon
       may not have.
     - minor
     - Gates contacted at both ends, 1.5 ohm a side. The plates' tops are
       met4 straps, which cut Magic's count from about 4.5 % of each plate
       to 1.4 to 1.9 %, most of it fringe at the straps' edges.
     - LVS of ``signoff/orcette_core.toml``; rows nf, s21
   * - F1
     - Mismatch used up the trim range. With 30 samples at code 1000b, S21
       spread from 14.44 to 19.31 dB at tt and from 12.19 to 17.51 dB at
       ff, against a DAC range of about 4.9 dB, and 4 to 6 samples of 30
       ended at code 0000b or 1111b at every corner. At ff one sample
       stopped at 1111b with S21 14.37 dB. In it the replica's gate sat
       12 mV low and the regulator added 4.8 mV of offset.
     - serious
     - The replica is four stage-1 units on the array's axis with
       dummies, the regulator's pair and mirror are 80/4 and 80/1, and the
       DAC has five bits over a base of 32 (design notes 41 to 45). The
       sigma of VREG error fell from 4.99 to 2.19 mV. Each sample is
       trimmed by successive approximation. Over 120 samples the trimmed
       S21 is 16.454 to 16.746 dB, at least 6 codes are left at either
       end, and VREG lies within -1.84 to 2.81 mV of the replica's gate.
     - rows trimmed_s21, trim_codes_left, rail_offset, trim_search; the
       stretch row held_code_spread prints the spread at 10000b
   * - F2
     - Common-mode stability rested on the bonds. The four bonds of a net
       couple (k about 0.49, 0.35 and 0.28), so each acts as 2.1 to 2.3 nH
       uncoupled. With 3 nH bonds common-mode mu was 0.96 at 5.6 GHz (ss,
       85 C, ports on the board's ground), and a supply ripple reached the
       output common mode with up to +6.3 dB of gain at the bypass
       resonance near 1.7 GHz.
     - serious
     - The supply bypass bank sits behind 3.6 ohm of poly and the output
       resistors are 300 ohm a side (design notes 46 to 48). Common-mode
       mu is at least 1.019 with the output ports on the board's ground
       and 1.097 on the die's vss, with every bond at 0.5 and 3 nH, and
       the largest ripple gain is -5.73 dB (ff). The datasheet's bond
       order interleaves vdd and vss.
     - rows cm_stability_bonds, cm_stability_die_ground, supply_ripple
   * - F3
     - Strong signals were not known. A 0 dBm tone at ff, -40 C, 1.98 V
       stopped the transient at 1.95 ns with "timestep too small".
     - serious
     - The stop came from a charge step in the kit's ESD diode model
       (design note 51), which the overload bench works round. With the
       tone, the stage-1 gate to drain and the stage-3 drain at its onset
       exceed 1.95 V (design note 52). No clamp was added, and both stand
       as open items with their figures.
     - ``make overload`` outside CI; ``signoff/pending``
   * - E1
     - A square-law detector at the pads sees 2.1 mV differential peak at
       -45 dBm. Its DC change is far below the Vt mismatch of two detectors
       and of any comparator, and a 0.25 dB gain error is a 6 % power
       difference.
     - serious
     - Each chain amplifies about 10 times ahead of its detector, the
       chains are exchanged between the taps (swap) and the comparator
       stores phase A in each of its four stages (az), so static offsets
       and the chains' gain mismatch cancel. The decision noise, from
       .noise outside the sign-off, is 0.89 to 3.2 dB a decision at
       -45 dBm and 0.03 to 0.10 dB at -30 dBm (open item selftrim_noise).
     - rows selftrim_error, selftrim_error_levels
   * - E2
     - The pad voltage is not the incident wave. Between the pads and the
       source the ratio |1 + S11| moves from 0.83 to 0.87 over the codes, so
       a balance set on the pads maps onto S21 through the input match.
     - serious
     - The input tap sums the pad and the stage-1 source voltages (34 and
       14 plates), and three pfet gate units in each output shunt follow
       the MIM corner (design notes 63 and 64, row E13). In a ``signoff
       sim`` of the decisions bench on commit d793375 the 120 samples lie
       within -0.32 to +0.49 dB and the ends within -0.03 to +0.17 dB.
     - rows selftrim_error, selftrim_error_ends, selftrim_error_levels
   * - E3
     - After an MSB step the rail first settles in about 100 ns, then
       moves another 2.6 mV (about two codes) over 500 ns while the DAC's
       mirror gate recovers from the cascode switching. A decision taken
       within 300 ns would be biased by two codes.
     - serious
     - The settle phase is 32 cycles (640 ns at 50 MHz).
     - row selftrim_loop
   * - E4
     - At -30 dBm the LNA is within 2 to 5 dB of its input compression
       point, so the loop trims a compressed gain.
     - moderate
     - The datasheet asks for a tone at or below -35 dBm where a few
       tenths of a dB matter. The decision rows take the taps' tone from
       an AC run and do not show it; the whole loop at -30 dBm was not
       run.
     - ``make selftrim`` (run on commit d793375 at -40 dBm only)
   * - E5
     - The taps stay on the pads and outputs in normal use, and the
       off-state leakage is largest hot.
     - moderate
     - The input tap has no shunt plate and every switch is open with en
       low. The taps move S21 by -0.003 dB, Sdd11 by +0.039 dB and NF by
       -0.001 dB at tt, and the off current is 0.10 uA at 85 C, 1.98 V.
     - rows tap_s21, tap_s11, tap_nf, selftrim_off_current
   * - E6
     - In the mixed-signal run an adc_bridge with separate low and high
       thresholds passed an unknown value between them, which Icarus
       counted as two clock edges, so the search ended after 171 cycles.
     - moderate
     - The bridges into the logic use one threshold at half the supply.
     - row selftrim_loop, row search_checks
   * - E7
     - start, mode and rst_n come from outside the clock domain. A start
       pulse shorter than two cycles can be missed, and done stays at its
       old value for three edges after start rises.
     - minor
     - Both are synchronised by two flops; the datasheet asks for start
       high for two cycles and says when done falls. The testbench checks
       restart mid-search, mode 0, an abandoned search and reset with no
       unknown output.
     - row search_checks
   * - E8
     - At ss, -40 C the swap switches are weakly driven and their
       on-resistance mismatch differs between the phases, so the chop does
       not cancel it: 0.36 dB sigma of the balance, and one seed of 30 off
       by about -0.8 dB.
     - serious
     - The switches now sit at ground behind coupling plates and see the
       whole supply as overdrive. The samples at ss, -40 C lie within
       -0.15 to +0.24 dB (design note 63).
     - row selftrim_error
   * - E9
     - The references are resistor-fed, so the detected power varies about
       five times between ff and ss, and with mismatch the pair and
       comparator draw up to 1.18 mA at ff, over the 1 mA plan.
     - minor
     - Not mended; a constant-gm bias would hold it.
     - outside CI, one-decision bench with 30 seeds
   * - E10
     - The first comparison of a search came 320 ns after en rose, while
       the comparator's reset level (0.65 us) and the detector outputs
       (144 ns) were still leaving standby, so every comparator stage was
       cut off and the first bit was kept wrongly.
     - serious
     - A 11.8k / 16.5k reset divider, a 10 uA detector reference on a
       0.1 pF plate, and a wake phase of 8 cycles before the first bit
       (design note 60).
     - row selftrim_loop
   * - E11
     - Pad and source plates summed on one node join each pad to its
       source through about 120 fF while en is low, which would move the
       match in normal use.
     - serious
     - Each branch has its own switch, so with en low the pads and sources
       see only the switch junctions (design note 63).
     - rows tap_s21, tap_s11, tap_nf
   * - E12
     - At ss, 85 C a dB of gain error moved the latch input by only 17 mV,
       against 115 mV at tt, and 22 of 150 decisions went against the sign
       of the latch input: the latch's own offset, which the auto-zero
       does not store, decided them (design note 64).
     - serious
     - A fourth auto-zeroed stage before the latch. At ss, 85 C the latch
       input now moves 64 mV a dB and no decision of five samples went
       against its sign (``signoff sim``, commit 3c93b1c).
     - row selftrim_error
   * - E13
     - The input match moves with the MIM corner: the high MIM corner alone
       moved the balance's landing point by +0.33 dB and the low one by
       -0.21 dB, so no plate divider could follow it, and ss, 85 C landed
       0.53 dB above tt.
     - serious
     - Three shunt units of each output branch are a pfet gate, and the
       input tap takes 34 pad and 14 source plates. In AC runs of the
       whole circuit at the four corners and four ends the landing points
       lie within -0.15 to +0.02 dB of tt (design note 64).
     - rows selftrim_error, selftrim_error_ends

2. Operating points
===================

The operating point of the sp bench at tt, 27 C, 1.80 V, code 1000b was read
once from a ``signoff`` run folder of the first cut, on the schematic. It has
not been read again on the extracted core. The other benches share its supply,
reference and trim sources, and their signal sources and loads carry no DC.
Every device below is in saturation.

=====================  ========  =======  =======  =======  ========
Device                 ID (uA)   VGS (V)  VDS (V)  VDSAT    gm (mS)
=====================  ========  =======  =======  =======  ========
M1, stage 1            1559.7    0.771    0.766    0.080    21.33
M2, stage 2            906.4     0.767    0.769    0.078    12.59
M3, stage 3            1543.8    0.769    1.790    0.133    18.38
Replica                120.0     0.771    0.770    0.080    1.64
Regulator pair         9.5       0.524    0.489    0.070    0.195
Regulator mirror       9.5       1.057    1.057    0.141    0.113
Regulator tail         19.0      0.615    0.253    0.075    0.376
Pass device, one of 6  822.0     1.045    1.022    0.133    10.19
DAC base unit          2.5       1.102    0.286    0.126    0.033
DAC base cascode       100.0     1.085    0.737    0.099    1.544
=====================  ========  =======  =======  =======  ========

VREG is 0.7769 V against 0.7767 V at the replica, the stage-1 sources sit at
4.8 mV and the outputs at 1.795 V.

The table was not read again on the mirrored core. In the sp bench's run of
the sign-off run of d8c5482, at tt, code 0100b, with the package and the
extracted core, VREG is 0.7713 V against 0.7710 V at the replica, vdd3
1.570 V, the outputs 1.566 V, the stage-1 sources 5.2 mV and the stage-3
sources 4.2 mV, and the die's vss and vss3 lie within 0.12 mV of the
board's ground.

After the replica, regulator and DAC were resized, the operating point of
the tran bench's deck of the sign-off run of f731bb0 was read once at tt,
code 01101b (extracted core, regulator and DAC from their schematics).
VREG is 0.7726 V against 0.7727 V at the replica and vdd3 1.567 V. Every
regulator and DAC device listed is in saturation.

=========================  ========  =======  =======  =======
Device                     ID (uA)   VGS (V)  VDS (V)  VDSAT
=========================  ========  =======  =======  =======
Regulator pair, xm1        9.52      0.510    0.528    0.071
Regulator mirror, xm3      9.52      1.009    1.009    0.073
Regulator tail, xm6        19.0      0.615    0.262    0.075
Pass device, one of 8      578.7     1.020    1.027    0.114
DAC base unit              10.0      1.107    0.285    0.123
DAC base cascode           320.0     1.088    0.742    0.098
DAC reference sink         5.0       0.675    0.675    0.135
DAC amplifier tail         4.86      0.675    0.253    0.135
=========================  ========  =======  =======  =======
