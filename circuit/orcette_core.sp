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
* The stage-1 and stage-2 tanks resonate a little below the band at
* typical. The high MIM corner comes with the high poly corner and the
* most gain, and it then detunes them further than the low corner does,
* so the gains of all passive corners fit inside the trim range.
* The resistors set a loaded Q near 4 with Ld1, so a MIM corner of
* 11 % detunes the tank by well under its bandwidth. The floating MIM
* is split into two plates of opposite sense to keep the pair balanced.
xr1p   vreg  d1p  vss  sky130_fd_pr__res_high_po w=2.85 l=1.12         $ 270 ohm a side, about 130 ohm with Ld1 and the stage-2 input
xr1n   vreg  d1n  vss  sky130_fd_pr__res_high_po w=2.85 l=1.12
xc1a   d1p   d1n  sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6             $ 0.87 pF across, Ld1 resonant just below the band
xc1b   d1n   d1p  sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6

* Stage-2 load
xr2p   vreg  d2p  vss  sky130_fd_pr__res_high_po w=5.73 l=1.0          $ 130 ohm a side, loaded Q near 3, stage-2 gain near -0.5 dB
xr2n   vreg  d2n  vss  sky130_fd_pr__res_high_po w=5.73 l=1.0
xc2a   d2p   d2n  sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7             $ 0.88 pF across, Ld2 resonant just below the band
xc2b   d2n   d2p  sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7

* Output load
* The resistors to vdd3 damp the output in common mode, where the floating
* tank and mixer load leave only Ld3, and keep mu above one near 4 GHz.
* They also damp the common mode near 5.6 GHz that the output ports drive
* through the die's bonds when these reach 3 nH. At 400 ohm a side that
* mode kept common-mode mu at 0.96, at 300 ohm it is 1.03 (ss, 85 C).
xr3p   vdd3  outp vss  sky130_fd_pr__res_high_po w=2.85 l=1.38         $ 300 ohm a side, 0.27 dB of S21
xr3n   vdd3  outn vss  sky130_fd_pr__res_high_po w=2.85 l=1.38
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
xc3a   outp  outn sky130_fd_pr__cap_mim_m3_1 w=14.9 l=14.9             $ 0.91 pF across, tunes Ld3 with the stage-3 drains, extracted wiring and package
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
xct21   t2    vss   sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2           $ 2.2 pF, Lt2 and the ground bonds resonant at 2.44 GHz with the sources and wiring
xct22   t2    vss   sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
xct31   t3    vss3  sky130_fd_pr__cap_mim_m3_1 w=30.7 l=30.7           $ 3.8 pF, Lt3 and the vss3 bonds resonant at 2.44 GHz with the sources and wiring
xct32   t3    vss3  sky130_fd_pr__cap_mim_m3_1 w=30.7 l=30.7           $ one plate on each side of the axis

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
* Each side's half bank sits behind poly resistors near the characteristic
* impedance of the bonds against the plates, 5.7 ohm with 1 nH bonds. Bare
* plates ring with the bonds near 1.7 GHz and lift supply ripple at the
* outputs 6 dB over the board's. A lower resistance keeps more of the
* common-mode rejection at ff, where the resistors cost about 2.5 dB.
xcbd1   vdd_bank_p  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25                 $ 15.2 pF
xcbd2   vdd_bank_p  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd3   vdd_bank_p  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd4   vdd_bank_p  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd5   vdd_bank_p  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd6   vdd_bank_p  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd7   vdd_bank_n  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd8   vdd_bank_n  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd9   vdd_bank_n  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd10  vdd_bank_n  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd11  vdd_bank_n  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd12  vdd_bank_n  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrbd1   vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51        $ 3.6 ohm for the 28
xrbd2   vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd3   vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd4   vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd5   vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd6   vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd7   vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd8   vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd9   vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd10  vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd11  vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd12  vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd13  vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd14  vdd   vdd_bank_p  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd15  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd16  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd17  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd18  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd19  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd20  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd21  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd22  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd23  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd24  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd25  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd26  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd27  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51
xrbd28  vdd   vdd_bank_n  vss  sky130_fd_pr__res_high_po w=5.73 l=0.51

* Stage-3 supply bypass, to the stage-1 ground
* Returned to vss3 instead, the plates close the stage-3 tail loop on
* the die and it oscillates in common mode near 4.3 GHz. Bare plates,
* since with Ld3 they form the output's common-mode trap at 2.44 GHz,
* and the mixer's rejection falls 3 dB for each ohm in series.
xcbd13  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25                      $ 7.6 pF, CM ground of Ld3 for the mixer's floating load
xcbd14  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd15  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd16  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd17  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbd18  vdd3  vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends orcette_core
