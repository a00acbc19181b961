*----------------------------------------------------------------
* orcette_core_wires.sp   estimated wire loads of the core
*----------------------------------------------------------------
* Estimates for the undrawn core, about 0.1 fF/um of wide metal over
* 200 to 400 um of route on the RF nets and 150 um on the tails. This
* cell leaves the top level once the core is drawn and extracted.
.subckt orcette_core_wires in1p in1n s1p s1n t1 d1p d1n d2p d2n t2 outp outn t3 vreg rep vdd vss

* Input and degeneration
cwin1p  in1p  vss  40f
cwin1n  in1n  vss  40f
cws1p   s1p   vss  20f
cws1n   s1n   vss  20f
cwt1    t1    vss  20f

* Interstage and output
cwd1p   d1p   vss  30f
cwd1n   d1n   vss  30f
cwd2p   d2p   vss  30f
cwd2n   d2n   vss  30f
cwt2    t2    vss  20f
cwoutp  outp  vss  30f
cwoutn  outn  vss  30f
cwt3    t3    vss  20f

* Bias and supply
cwvreg  vreg  vss  100f
cwrep   rep   vss  20f
cwvdd   vdd   vss  100f
.ends orcette_core_wires
