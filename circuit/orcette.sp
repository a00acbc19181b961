*----------------------------------------------------------------
* orcette.sp   Orcette LNA top level
*----------------------------------------------------------------
.subckt orcette inp inn outp outn vdd vss vss3 iref trim4 trim3 trim2 trim1 trim0 en az swap latch q

* Core
xcore  in1p in1n s1p s1n t1 d1p d1n d2p d2n t2 outp outn t3 vreg rep vdd vss vdd3 vss3  orcette_core

* Bias
xreg   vdd vss rep vreg vreg ibias                                         orcette_regulator
xdac   vdd vss iref trim4 trim3 trim2 trim1 trim0 rep ibias sense_dac sense_dac  orcette_trim_dac

* Self-trim detector and comparator
xdet   inp inn s1p s1n outp outn en swap det_a det_b vdd vss  orcette_detector
xcmp   det_a det_b en az latch q vdd vss              orcette_comparator

* Stage-1 gate resistance
* The kit's models have no gate resistance, and an ideal resistor cannot
* sit in the drawn core, so the estimate is put here in series with Lg,
* in the same loop. The drawn fingers are contacted at both ends:
* 78 fingers of 2 um at 48 ohm/sq give 48 (2/0.15) / 12 / 78 = 0.68 ohm
* and 392 poly contacts of 152 ohm add 0.39 ohm. The top strap (40 sq of
* met1 fed from both ends, 5.0 / 12 ohm) and its two links (0.7 ohm) carry
* half the current, which adds a quarter of 1.1 ohm; the bus 0.1 more.
rgp    lgp   in1p  1.5
rgn    lgn   in1n  1.5

* Inductors, Q = 10 at 2.44 GHz
xlgp   inp   lgp   orcette_inductor l=13n
xlgn   inn   lgn   orcette_inductor l=13n
xlsp   s1p   t1    orcette_inductor l=0.5n
xlsn   s1n   t1    orcette_inductor l=0.5n
xlt1   t1    vss   orcette_inductor l=0.95n
xld1p  vreg  d1p   orcette_inductor l=2.0n
xld1n  vreg  d1n   orcette_inductor l=2.0n
xlt2   t2    vss   orcette_inductor l=1.6n
xld2p  vreg  d2p   orcette_inductor l=1.68n
xld2n  vreg  d2n   orcette_inductor l=1.68n
xlt3   t3    vss3  orcette_inductor l=1.0n
xld3p  vdd3  outp  orcette_inductor l=2.0n
xld3n  vdd3  outn  orcette_inductor l=2.0n
.ends orcette
