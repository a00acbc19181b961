* a made-up extracted core with known wiring capacitance on each signal net
* in1 30 / 30, gp 41 / 41, s1 10 / 10.5, d1 120 / 120, d2 12 / 11.2 (within
* 1 fF but over 5 %), out 53.5 / 53.5; device and MIM lines add nothing
.subckt orcette_core in1p in1n s1p s1n t1 d1p d1n d2p d2n t2 outp outn t3 vreg rep vdd vss vdd3 vss3
X0 d1p xs1_gp s1p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.28 ps=2.28 w=2 l=0.15
X1 d1n xs1_gn s1n vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.28 ps=2.28 w=2 l=0.15
X2 xs1_gp in1p sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 xs1_gn in1n sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 in1p vss 30f
Cw1 in1n vss 3e-14
Cw2 xs1_gp vss 40f
Cw3 xs1_gn vss 0.04p
Cw4 xs1_gp xs1_gn 1f
Cw5 s1p vss 10f
Cw6 s1n vss 10.5f
Cw7 d1p vss 100f
Cw8 d1n vss 100f
Cw9 d1p d1n 20f
Cw10 d2p vss 12f
Cw11 d2n t3 11.2f
Cw12 outp vss 50f
Cw13 outn vss 5e-14
Cw14 outp outn 3.5f
Cw15 vreg vss 1p
.ends orcette_core
