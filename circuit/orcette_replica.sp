*----------------------------------------------------------------
* orcette_replica.sp   stage-1 unit device, diode-connected
*----------------------------------------------------------------
.subckt orcette_replica rep vss

* Replica unit
xmr  rep  rep  src  vss  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   $ one of the 13 units of each stage-1 side

* Source resistor
* Three in parallel give (R_Ls + 2 R_Lt1) 13 = 46 ohm, with R_Lt1 taken
* in parallel with its damping resistors, so Irep drops what 13 times its
* current drops across Ls and Lt1 in stage 1.
xrrs1  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs2  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14
xrrs3  src  vss  vss  sky130_fd_pr__res_high_po w=5.73 l=1.14

* Dummies
xmd1  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends orcette_replica
