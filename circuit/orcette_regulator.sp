*----------------------------------------------------------------
* orcette_regulator.sp   rail regulator, two-stage Miller
*----------------------------------------------------------------
.subckt orcette_regulator vdd vss rep vreg sense ibias

* Bias
xm5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ gm/ID 19, VDSAT under 0.1 V
xm6 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74    $ copy of xm5, 20 uA tail

* Input pair
* The rail is sensed on its own pin, at the core, so that the loop can be
* broken at the feedback input.
xm1 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ gm/ID 19, long for gain at low VDS
xm2 gate rep tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74      $ matches xm1

* Mirror load
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ densest that leaves 0.2 V on xm2 at ss -40 C
xm4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ matches xm3

* Pass device
xmp1 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ 600 fingers of xm3, 6 mA at its density
xmp2 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp3 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp4 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp5 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp6 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1

* Compensation
xrz gate zero vss sky130_fd_pr__res_high_po w=5.73 l=0.7   $ 112 ohm, Miller zero onto the output pole
xcc1 zero vreg sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2    $ 1 pF unit, three for a 3 MHz crossover
xcc2 zero vreg sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc3 zero vreg sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends orcette_regulator
