*------------------------------------------------------------------------------
* orcette_trim_dac.sp   replica current DAC and bias mirror
*------------------------------------------------------------------------------
.subckt orcette_trim_dac vdd vss iref trim4 trim3 trim2 trim1 trim0 rep ibias sense sense_in

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------

* Reference diode
xdiode0       iref          iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ 5 uA each, gm/ID 13, L=4 for matching
xdiode1       iref          iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ 5 uA each, gm/ID 13, L=4 for matching
xdiode2       iref          iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ 5 uA each, gm/ID 13, L=4 for matching
xdiode3       iref          iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ 5 uA each, gm/ID 13, L=4 for matching

* Reference copy
* The pfet VSG and the nfet VGS add up to more than 1.62 V at ss and -40 C, so
* the sink cannot sit under a pfet diode. The gate amplifier holds sense at iref
* instead, which gives the sinks exactly the diode's VDS at every supply.
xsink0        sense         iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ copy of the diode at the same VDS
xsink1        sense         iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ copy of the diode at the same VDS
xsink2        sense         iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ copy of the diode at the same VDS
xsink3        sense         iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ copy of the diode at the same VDS

* Tail and cascode bias sinks
xtail         tail          iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ one mirror unit, 5 uA tail
xbias_sink    cascode_bias  iref          vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58    $ one mirror unit, 5 uA

*------------------------------------------------------------------------------
* Mirror gate amplifier
*------------------------------------------------------------------------------

* Input pair
* The sense input's gate has its own pin, joined to sense at the top level,
* so that the loop bench can break the loop there.
xinput_sense  load          sense_in      tail          vss  sky130_fd_pr__nfet_01v8_lvt  w=100   l=1    nf=8  ad=14.5    as=18.13   pd=102.3   ps=127.9   $ lvt, eight fingers of the gm/ID 22 width for a low VGS over the tail
xinput_ref    mirror_gate   iref          tail          vss  sky130_fd_pr__nfet_01v8_lvt  w=100   l=1    nf=8  ad=14.5    as=18.13   pd=102.3   ps=127.9   $ matches the sense input

* Load
xload_diode   load          load          vdd           vdd  sky130_fd_pr__pfet_01v8      w=5     l=1    nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58   $ unit source, rests at the mirror gate
xload_out     mirror_gate   load          vdd           vdd  sky130_fd_pr__pfet_01v8      w=5     l=1    nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58   $ unit source, rests at the mirror gate

* Compensation
* Miller capacitor across the reference branch, bottom plate on mirror_gate.
xcomp         sense         mirror_gate                      sky130_fd_pr__cap_mim_m3_1   w=85    l=85                                                              $ 14.5 pF, unity gain 8x below the mirror-gate pole

*------------------------------------------------------------------------------
* Current sources
*------------------------------------------------------------------------------

* Cascode bias
xbias_diode   cascode_bias  cascode_bias  vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=2    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 0.4 V above the cascode VSG

* Reference branch, 2 units
xref_0        ref_drain     mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xref_1        ref_drain     mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xcasc_ref     sense         cascode_bias  ref_drain     vdd  sky130_fd_pr__pfet_01v8     w=40    l=0.5  nf=8   ad=5.8     as=7.25    pd=42.32    ps=52.9      $ 20 um per unit, gm/ID 15 for a low VDSAT

* Base, 32 units
xbase_0       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_1       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_2       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_3       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_4       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_5       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_6       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_7       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_8       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_9       base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_10      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_11      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_12      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_13      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_14      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_15      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_16      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_17      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_18      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_19      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_20      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_21      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_22      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_23      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_24      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_25      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_26      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_27      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_28      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_29      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_30      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbase_31      base_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xcasc_base    rep           cascode_bias  base_drain    vdd  sky130_fd_pr__pfet_01v8     w=640   l=0.5  nf=128 ad=92.8    as=94.25   pd=677.1    ps=687.7     $ 20 um per unit, gm/ID 15 for a low VDSAT

* Bit 4, 16 units
* A pfet switch in the drain would not turn on at rep, so each bit switches
* its cascode gate between cascode_bias and vdd instead.
xbit4_0       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_1       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_2       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_3       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_4       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_5       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_6       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_7       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_8       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_9       bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_10      bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_11      bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_12      bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_13      bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_14      bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit4_15      bit4_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xcasc_bit4    rep           cascode4      bit4_drain    vdd  sky130_fd_pr__pfet_01v8     w=320   l=0.5  nf=64  ad=46.4    as=47.85   pd=338.6    ps=349.1     $ 20 um per unit, gm/ID 15 for a low VDSAT

* Bit 3, 8 units
xbit3_0       bit3_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit3_1       bit3_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit3_2       bit3_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit3_3       bit3_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit3_4       bit3_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit3_5       bit3_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit3_6       bit3_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit3_7       bit3_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xcasc_bit3    rep           cascode3      bit3_drain    vdd  sky130_fd_pr__pfet_01v8     w=160   l=0.5  nf=32  ad=23.2    as=24.65   pd=169.3    ps=179.9     $ 20 um per unit, gm/ID 15 for a low VDSAT

* Bit 2, 4 units
xbit2_0       bit2_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit2_1       bit2_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit2_2       bit2_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit2_3       bit2_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xcasc_bit2    rep           cascode2      bit2_drain    vdd  sky130_fd_pr__pfet_01v8     w=80    l=0.5  nf=16  ad=11.6    as=13.05   pd=84.64    ps=95.22     $ 20 um per unit, gm/ID 15 for a low VDSAT

* Bit 1, 2 units
xbit1_0       bit1_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xbit1_1       bit1_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xcasc_bit1    rep           cascode1      bit1_drain    vdd  sky130_fd_pr__pfet_01v8     w=40    l=0.5  nf=8   ad=5.8     as=7.25    pd=42.32    ps=52.9      $ 20 um per unit, gm/ID 15 for a low VDSAT

* Bit 0, 1 unit
xbit0_0       bit0_drain    mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xcasc_bit0    rep           cascode0      bit0_drain    vdd  sky130_fd_pr__pfet_01v8     w=20    l=0.5  nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ 20 um per unit, gm/ID 15 for a low VDSAT

* Regulator bias, 2 units
xibias_0      ibias_drain   mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xibias_1      ibias_drain   mirror_gate   vdd           vdd  sky130_fd_pr__pfet_01v8     w=20    l=1    nf=4   ad=2.9     as=4.35    pd=21.16    ps=31.74     $ unit, 10 uA at gm/ID 13, four 5 um fingers at L=1
xcasc_ibias   ibias         cascode_bias  ibias_drain   vdd  sky130_fd_pr__pfet_01v8     w=40    l=0.5  nf=8   ad=5.8     as=7.25    pd=42.32    ps=52.9      $ 20 um per unit, gm/ID 15 for a low VDSAT

*------------------------------------------------------------------------------
* Trim switches
*------------------------------------------------------------------------------

* The static levels put the whole supply across gate and drain, above the
* 1.95 V rating of the 1.8 V devices at 1.98 V, so the switches and their
* inverters are thick-oxide devices. The pass device is a native nfet: a
* thick-oxide nfet stays below threshold at cascode_bias with a 1.62 V gate
* at ss, -40 C.

* Bit 4
xinv4a_n      trim4_n       trim4         vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv4a_p      trim4_n       trim4         vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xinv4b_n      enable4       trim4_n       vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv4b_p      enable4       trim4_n       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xpass4        cascode4      enable4       cascode_bias  vss  sky130_fd_pr__nfet_03v3_nvt   w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current
xpull4        cascode4      enable4       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current

* Bit 3
xinv3a_n      trim3_n       trim3         vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv3a_p      trim3_n       trim3         vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xinv3b_n      enable3       trim3_n       vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv3b_p      enable3       trim3_n       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xpass3        cascode3      enable3       cascode_bias  vss  sky130_fd_pr__nfet_03v3_nvt   w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current
xpull3        cascode3      enable3       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current

* Bit 2
xinv2a_n      trim2_n       trim2         vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv2a_p      trim2_n       trim2         vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xinv2b_n      enable2       trim2_n       vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv2b_p      enable2       trim2_n       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xpass2        cascode2      enable2       cascode_bias  vss  sky130_fd_pr__nfet_03v3_nvt   w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current
xpull2        cascode2      enable2       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current

* Bit 1
xinv1a_n      trim1_n       trim1         vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv1a_p      trim1_n       trim1         vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xinv1b_n      enable1       trim1_n       vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv1b_p      enable1       trim1_n       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xpass1        cascode1      enable1       cascode_bias  vss  sky130_fd_pr__nfet_03v3_nvt   w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current
xpull1        cascode1      enable1       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current

* Bit 0
xinv0a_n      trim0_n       trim0         vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv0a_p      trim0_n       trim0         vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xinv0b_n      enable0       trim0_n       vss           vss  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, static input
xinv0b_p      enable0       trim0_n       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.84  l=0.5  nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum, static input
xpass0        cascode0      enable0       cascode_bias  vss  sky130_fd_pr__nfet_03v3_nvt   w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current
xpull0        cascode0      enable0       vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, carries no current

.ends orcette_trim_dac
