*----------------------------------------------------------------
* orcette_stage2.sp   second gain stage, differential pair
*----------------------------------------------------------------
.subckt orcette_stage2 gp gn dp dn com vss

* Pair
xm2p  dp  gp  com  vss  sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=48 ad=13.92 as=14.50 pd=109.92 ps=114.50   $ 0.9 mA at the gate bias left after Ld1 and Lt2
xm2n  dn  gn  com  vss  sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=48 ad=13.92 as=14.50 pd=109.92 ps=114.50
.ends orcette_stage2
