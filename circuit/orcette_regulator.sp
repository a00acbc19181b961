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
* The pair and the mirror are sized for offset. With 320 um2 of gate on
* each pair device and 80 um2 on each mirror device the rail's offset is
* about 0.7 mV sigma, under half of the replica's own. The mirror is kept
* at L=1 because a longer pfet's VSG at ss, -40 C leaves xm2 too little
* VDS.
xm1 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   $ W/L 20, so VGS keeps the tail low enough for xm2 at the top code
xm2 gate rep tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9      $ matches xm1

* Mirror load
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22   $ 80 um2 for offset
xm4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22     $ matches xm3

* Pass device
* Eight instances hold the pass VSG low enough at the top code that xm2
* keeps its VDS at ss, -40 C.
xmp1 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ 800 fingers of 5 um, 8 mA at the top code at 10 uA a finger
xmp2 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp3 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp4 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp5 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp6 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp7 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1
xmp8 vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ copy of xmp1

* Compensation
xrz gate zero vss sky130_fd_pr__res_high_po w=5.73 l=1.3   $ 146 ohm, Miller zero onto the output pole
xcc1 zero vreg sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2    $ 1 pF unit, two for a 3 MHz crossover
xcc2 zero vreg sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends orcette_regulator
