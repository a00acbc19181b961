*----------------------------------------------------------------
* orcette_core.sp   drawn core: stages, replica, tanks, bypass
*----------------------------------------------------------------
.subckt orcette_core in1p in1n s1p s1n t1 d1p d1n d2p d2n t2 outp outn t3 vreg rep vdd vss vdd3 vss3

* Stages
xs1   in1p in1n d1p d1n s1p s1n vreg vss  orcette_stage1
xs2   d1p  d1n  d2p d2n t2  vss           orcette_stage2
xs3   d2p  d2n  outp outn t3 vss          orcette_stage3
xrep  rep  vss                            orcette_replica

* Stage-1 load
* The resistors set a loaded Q near 4 with Ld1, so a MIM corner of
* 11 % detunes the tank by well under its bandwidth. The floating MIM
* is split into two plates of opposite sense to keep the pair balanced.
xr1p   vreg  d1p  vss  sky130_fd_pr__res_high_po w=2.85 l=1.12         $ 270 ohm a side, about 130 ohm with Ld1 and the stage-2 input
xr1n   vreg  d1n  vss  sky130_fd_pr__res_high_po w=2.85 l=1.12
xc1a   d1p   d1n  sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9             $ 0.79 pF across, Ld1 resonant at 2.44 GHz with the device and extracted wiring
xc1b   d1n   d1p  sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9

* Stage-2 load
xr2p   vreg  d2p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.76         $ 116 ohm a side, loaded Q near 3, stage-2 gain near -1 dB
xr2n   vreg  d2n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.76
xc2a   d2p   d2n  sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3             $ 0.72 pF across, tunes Ld2 with the stage-3 gates and extracted wiring
xc2b   d2n   d2p  sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3

* Output load
* The resistors to vdd3 damp the output in common mode, where the floating
* tank and mixer load leave only Ld3, and keep mu above one near 4 GHz.
xr3p   vdd3  outp vss  sky130_fd_pr__res_high_po w=2.85 l=2.25         $ 400 ohm a side
xr3n   vdd3  outn vss  sky130_fd_pr__res_high_po w=2.85 l=2.25
* Stage-3 supply drop
* Ld3 returns to vdd3, which sits below VDD by the stage-3 current times
* these resistors, so the stage-3 drains stay under the 1.95 V rating at
* 1.98 V with the tone at compression. The stage-3 current rises under a
* strong tone, and the drop with it. A larger drop raises the slow
* common-mode drift at the outputs in proportion.
xrd3a  vdd   vdd3 vss  sky130_fd_pr__res_high_po w=5.73 l=4.4          $ 80 ohm for the four, 0.22 V at 2.7 mA, 0.12 mA/um
xrd3b  vdd   vdd3 vss  sky130_fd_pr__res_high_po w=5.73 l=4.4
xrd3c  vdd   vdd3 vss  sky130_fd_pr__res_high_po w=5.73 l=4.4
xrd3d  vdd   vdd3 vss  sky130_fd_pr__res_high_po w=5.73 l=4.4
xc3a   outp  outn sky130_fd_pr__cap_mim_m3_1 w=14.9 l=14.9             $ 0.91 pF across, tunes Ld3 with the stage-3 drains and extracted wiring
xc3b   outn  outp sky130_fd_pr__cap_mim_m3_1 w=14.9 l=14.9

* Stage-1 tail damping
* No tail MIM here: a resonated stage-1 tail is capacitive above 2.44 GHz
* and gives the inputs a negative resistance in common mode. Four
* resistors across Lt1 damp it instead, with no DC drop.
xrt1a  t1    vss  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51         $ 25 ohm for the four
xrt1b  t1    vss  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrt1c  t1    vss  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrt1d  t1    vss  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51

* Stage-3 tail damping
* The drain fingers of stage 3 couple 33 fF to its sources, which with Ld3
* and Lt3 makes a Colpitts oscillator in common mode near 4.5 GHz at the
* slow corners. Four resistors across Lt3 damp it, with no DC drop.
* The whole stage-3 tail group returns to vss3, its own ground pin, so
* that its common-mode current does not flow in the bonds of stage 1.
xrt3a  t3    vss3 vss  sky130_fd_pr__res_high_po w=5.73 l=0.51         $ 25 ohm for the four
xrt3b  t3    vss3 vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrt3c  t3    vss3 vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrt3d  t3    vss3 vss  sky130_fd_pr__res_high_po w=5.73 l=0.51

* Tail tanks
xct21   t2    vss   sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8           $ 2.5 pF, Lt2 resonant at 2.44 GHz with the sources and extracted wiring
xct22   t2    vss   sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
xct31   t3    vss3  sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5           $ 3.9 pF, Lt3 resonant at 2.44 GHz with the sources and extracted wiring
xct32   t3    vss3  sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xct33   t3    vss3  sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* Rail bypass, unit plates of 25 x 25 um
xcbr1   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25               $ 22.8 pF, at least 20 pF at the low MIM corner
xcbr2   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr3   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr4   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr5   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr6   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr7   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr8   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr9   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr10  vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr11  vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr12  vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr13  vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr14  vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr15  vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr16  vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr17  vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbr18  vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Supply bypass, unit plates of 25 x 25 um
xcbd1   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25               $ 15.2 pF
xcbd2   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd3   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd4   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd5   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd6   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd7   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd8   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd9   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd10  vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd11  vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd12  vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Stage-3 supply bypass, to the stage-1 ground
* Returned to vss3 instead, the plates close the stage-3 tail loop on
* the die and it oscillates in common mode near 4.3 GHz.
xcbd13  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25               $ 7.6 pF, CM ground of Ld3 for the mixer's floating load
xcbd14  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd15  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd16  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd17  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd18  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends orcette_core
