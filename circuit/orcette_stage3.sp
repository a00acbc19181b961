*----------------------------------------------------------------
* orcette_stage3.sp   output pair into the mixer
*----------------------------------------------------------------
.subckt orcette_stage3 gp gn dp dn com vss

* Pair
xm3p  dp  gp  com  vss  sky130_fd_pr__nfet_01v8 w=216 l=0.4 nf=108 ad=31.32 as=31.90 pd=247.32 ps=251.90   $ 1.55 mA at VDS = VDD, L for under 5 % over the supply range at every corner
xm3n  dn  gn  com  vss  sky130_fd_pr__nfet_01v8 w=216 l=0.4 nf=108 ad=31.32 as=31.90 pd=247.32 ps=251.90
.ends orcette_stage3
