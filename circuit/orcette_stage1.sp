*----------------------------------------------------------------
* orcette_stage1.sp   input pair with MIM coupling and rail bias
*----------------------------------------------------------------
.subckt orcette_stage1 inp inn dp dn sp sn vreg vss

* Input coupling, 4 plates of 20 x 20 um a side
* The top plates face the gates, so that the bottom plates' substrate
* capacitance loads the input side instead.
xcinp1  gp  inp  sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 3.25 pF, over ten times Cgs so Lg stays small
xcinp2  gp  inp  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcinp3  gp  inp  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcinp4  gp  inp  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcinn1  gn  inn  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcinn2  gn  inn  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcinn3  gn  inn  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcinn4  gn  inn  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Gate bias from the rail
xrbp  vreg  gp  vss  sky130_fd_pr__res_high_po w=0.35 l=19.1   $ 20 kohm, corner with Cin and Cgs near 2.4 MHz
xrbn  vreg  gn  vss  sky130_fd_pr__res_high_po w=0.35 l=19.1

* Pair, 13 replica units of 12 um a side
xm1p  dp  gp   sp  vss  sky130_fd_pr__nfet_01v8 w=156 l=0.15 nf=78 ad=22.62 as=23.20 pd=178.62 ps=183.20   $ 1.56 mA at the replica density of 10 uA/um
xm1n  dn  gn   sn  vss  sky130_fd_pr__nfet_01v8 w=156 l=0.15 nf=78 ad=22.62 as=23.20 pd=178.62 ps=183.20

* Neutralization
* Cross-coupled plates cancel three quarters of Cgd and of the drain
* risers' coupling to the top gate strap. Without them the inductive
* stage-1 load below resonance gives the inputs a negative resistance
* near 2.1 GHz in differential mode.
xcnp  dn  gp  sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2   $ 38 fF against a Cgd of 38 fF and 14 fF of drain wiring
xcnn  dp  gn  sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
.ends orcette_stage1
