*----------------------------------------------------------------
* orcette_replica.sp   four stage-1 units, diode-connected
*----------------------------------------------------------------
.subckt orcette_replica rep vss

* Replica
xmr  rep  rep  src  vss  sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54   $ four of the 13 units of each stage-1 side, in one island on the axis

* Source resistor
* Twelve in parallel give (R_Ls + 2 R_Lt1) 13 / 4 = 11.5 ohm, with R_Lt1
* taken in parallel with its damping resistors, so Irep drops what 13/4
* times its current drops across Ls and Lt1 in stage 1.
xrrs1  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs2  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs3  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs4  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs5  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs6  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs7  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs8  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs9  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs10 src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs11 src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs12 src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14

* Dummies
xmd1  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmd2  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends orcette_replica
