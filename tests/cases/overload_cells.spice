* overload_cells.spice   cells of the small overload netlist
.subckt top d g s b
xm1  d  g  s  b  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2  s  g  d  b  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same nets, swapped
xm3  inner  g  s  b  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4  d  inner  s  b  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1  d  s  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends top

.subckt pads pin vss vdd
xdn  vss  pin  sky130_fd_pr__diode_pw2nd_05v5 area=32 perim=72
xdp  pin  vdd  sky130_fd_pr__diode_pd2nw_05v5 area=32 perim=72
.ends pads
