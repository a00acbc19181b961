*----------------------------------------------------------------
* orcette_stage3.sp   output pair into the mixer
*----------------------------------------------------------------
.subckt orcette_stage3 gp gn dp dn com vss

* Pair
xm3p  dp  gp  com  vss  sky130_fd_pr__nfet_01v8 w=200 l=0.35 nf=100 ad=29.00 as=29.58 pd=229.00 ps=233.58   $ 1.4 mA at VDS = VDD, L for under 5 % over the supply range
xm3n  dn  gn  com  vss  sky130_fd_pr__nfet_01v8 w=200 l=0.35 nf=100 ad=29.00 as=29.58 pd=229.00 ps=233.58
.ends orcette_stage3
