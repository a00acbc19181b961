*------------------------------------------------------------------------------
* orcette_comparator.sp   auto-zeroed comparator with held decision
*------------------------------------------------------------------------------
.subckt orcette_comparator det_a det_b en az latch q vdd vss

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------

* Enable complement
xen_n             en_b          en            vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum inverter
xen_p             en_b          en            vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum inverter

* Auto-zero drive
xaz_n             az_b          az            vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum inverter
xaz_p             az_b          az            vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum inverter
xazt_n            az_t          az_b          vss           vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ ten switch gates
xazt_p            az_t          az_b          vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ ten switch gates
xazc_n            az_c          az_t          vss           vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ ten switch gates
xazc_p            az_c          az_t          vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ ten switch gates

* Latch clock
xclk_pa           clk_b         latch         vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ NAND of latch and en
xclk_pb           clk_b         en            vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ NAND of latch and en
xclk_na           clk_b         latch         clk_mid       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ NAND of latch and en
xclk_nb           clk_mid       en            vss           vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ NAND of latch and en
xclki_n           clk           clk_b         vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives the latch tail and resets
xclki_p           clk           clk_b         vdd           vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives the latch tail and resets

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------

* Tail reference
xcref_en          cref_top      en_b          vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ enable
xcref_r           cref_top      bias_tail     vss           sky130_fd_pr__res_high_po         w=0.35  l=104.41 $ 105k, 9.6 uA at tt
xcref             bias_tail     bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ tail unit, L=1 for output resistance
xcref_off         bias_tail     en_b          vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ holds the tails off

* Reset level
xvr_en            reset_top     en_b          vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ enable
xvr_rt            reset_top     reset_level   vss           sky130_fd_pr__res_high_po         w=0.35  l=10.9   $ 11.8k, 0.55 vdd with the enable's drop
xvr_rb            reset_level   vss           vss           sky130_fd_pr__res_high_po         w=0.35  l=15.59  $ 16.5k, 60 uA, so the storage plates charge before the first comparison
xvr_c             reset_level   vss           sky130_fd_pr__cap_mim_m3_1                      w=31.5  l=31.5   $ 2 pF, absorbs the switch charge

*------------------------------------------------------------------------------
* Stage 1
*------------------------------------------------------------------------------

* Offset storage
* det_b drives the p side. det_b hangs on the output tap in phase A and
* on the input tap in phase B, so g1p rises at the swap when the output
* tap carries more power, and q is set.
xc1p              det_b         g1p           sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF, kT/C of 91 uV, light on the 240k detector load
xc1n              det_a         g1n           sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF, kT/C of 91 uV, light on the 240k detector load
xs1p_n            g1p           az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs1p_p            g1p           az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge
xs1n_n            g1n           az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs1n_p            g1n           az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge

* Pair and loads
xtail1_0          tail1         bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 10 uA
xtail1_1          tail1         bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 10 uA
xtail1_2          tail1         bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 10 uA
xin1p             o1n           g1p           tail1         vss  sky130_fd_pr__nfet_01v8      w=20    l=0.5   nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  $ weak inversion, gm/ID 20
xin1n             o1p           g1n           tail1         vss  sky130_fd_pr__nfet_01v8      w=20    l=0.5   nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  $ weak inversion, gm/ID 20
xrl1p             vdd           o1p           vss           sky130_fd_pr__res_high_po         w=0.35  l=24.12  $ 25k, gain near 7
xrl1n             vdd           o1n           vss           sky130_fd_pr__res_high_po         w=0.35  l=24.12  $ 25k, gain near 7
xco1              o1p           o1n           sky130_fd_pr__cap_mim_m3_1                      w=22.2  l=22.2   $ 1 pF across, 3 MHz noise limit on the first stage

*------------------------------------------------------------------------------
* Stage 2
*------------------------------------------------------------------------------

* Offset storage
xc2p              o1p           g2p           sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF, output offset of the stage before
xc2n              o1n           g2n           sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF, output offset of the stage before
xs2p_n            g2p           az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs2p_p            g2p           az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge
xs2n_n            g2n           az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs2n_p            g2n           az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge

* Pair and loads
xtail2_0          tail2         bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 10 uA
xtail2_1          tail2         bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 10 uA
xin2p             o2n           g2p           tail2         vss  sky130_fd_pr__nfet_01v8      w=10    l=0.5   nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ weak inversion, gm/ID 20
xin2n             o2p           g2n           tail2         vss  sky130_fd_pr__nfet_01v8      w=10    l=0.5   nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ weak inversion, gm/ID 20
xrl2p             vdd           o2p           vss           sky130_fd_pr__res_high_po         w=0.35  l=29.14  $ 30k, gain near 5.5
xrl2n             vdd           o2n           vss           sky130_fd_pr__res_high_po         w=0.35  l=29.14  $ 30k, gain near 5.5

*------------------------------------------------------------------------------
* Stage 3
*------------------------------------------------------------------------------

* Offset storage
xc3p              o2p           g3p           sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF, output offset of the stage before
xc3n              o2n           g3n           sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF, output offset of the stage before
xs3p_n            g3p           az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs3p_p            g3p           az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge
xs3n_n            g3n           az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs3n_p            g3n           az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge

* Pair and loads
xtail3_0          tail3         bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 10 uA
xtail3_1          tail3         bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 10 uA
xin3p             o3n           g3p           tail3         vss  sky130_fd_pr__nfet_01v8      w=10    l=0.5   nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ weak inversion, gm/ID 20
xin3n             o3p           g3n           tail3         vss  sky130_fd_pr__nfet_01v8      w=10    l=0.5   nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ weak inversion, gm/ID 20
xrl3p             vdd           o3p           vss           sky130_fd_pr__res_high_po         w=0.35  l=29.14  $ 30k, gain near 5.5
xrl3n             vdd           o3n           vss           sky130_fd_pr__res_high_po         w=0.35  l=29.14  $ 30k, gain near 5.5

*------------------------------------------------------------------------------
* Stage 4
*------------------------------------------------------------------------------

* Offset storage
xc4p              o3p           g4p           sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF, output offset of the stage before
xc4n              o3n           g4n           sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF, output offset of the stage before
xs4p_n            g4p           az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs4p_p            g4p           az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge
xs4n_n            g4n           az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs4n_p            g4n           az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge

* Pair and loads
xtail4_0          tail4         bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 10 uA
xtail4_1          tail4         bias_tail     vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 10 uA
xin4p             o4n           g4p           tail4         vss  sky130_fd_pr__nfet_01v8      w=10    l=0.5   nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ weak inversion, gm/ID 20
xin4n             o4p           g4n           tail4         vss  sky130_fd_pr__nfet_01v8      w=10    l=0.5   nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ weak inversion, gm/ID 20
xrl4p             vdd           o4p           vss           sky130_fd_pr__res_high_po         w=0.35  l=29.14  $ 30k, gain near 5.5
xrl4n             vdd           o4n           vss           sky130_fd_pr__res_high_po         w=0.35  l=29.14  $ 30k, gain near 5.5

*------------------------------------------------------------------------------
* Latch
*------------------------------------------------------------------------------

* Offset storage
* Stage 4 keeps its own offset on these plates, which leaves the latch
* offset divided by the gain of the four stages. With three stages the
* latch offset decided at ss, 85 C, where a dB of gain error moves the
* latch input by only 17 mV (design note 64).
xc5p              o4p           latch_inp     sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF
xc5n              o4n           latch_inn     sky130_fd_pr__cap_mim_m3_1                      w=15.7  l=15.7   $ 0.5 pF
xs5p_n            latch_inp     az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs5p_p            latch_inp     az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge
xs5n_n            latch_inn     az_t          reset_level   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, conducts at the reset level at ss, -40 C
xs5n_p            latch_inn     az_c          reset_level   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pfet half, cancels part of the nfet charge

* Regenerative core
xl_tail           latch_tail    clk           vss           vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ tail
xl_inp            pair_p        latch_inp     latch_tail    vss  sky130_fd_pr__nfet_01v8      w=8     l=0.5   nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ input pair, L=0.5 for offset
xl_inn            pair_n        latch_inn     latch_tail    vss  sky130_fd_pr__nfet_01v8      w=8     l=0.5   nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ input pair, L=0.5 for offset
xl_np             decide_p      decide_n      pair_p        vss  sky130_fd_pr__nfet_01v8      w=4     l=0.3   nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   $ cross-coupled, L=0.3 for offset
xl_nn             decide_n      decide_p      pair_n        vss  sky130_fd_pr__nfet_01v8      w=4     l=0.3   nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   $ cross-coupled, L=0.3 for offset
xl_pp             decide_p      decide_n      vdd           vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.3   nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   $ cross-coupled, L=0.3 for offset
xl_pn             decide_n      decide_p      vdd           vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.3   nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   $ cross-coupled, L=0.3 for offset
xl_rpairp         pair_p        clk           vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reset high while clk is low
xl_rpairn         pair_n        clk           vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reset high while clk is low
xl_rdecidep       decide_p      clk           vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reset high while clk is low
xl_rdeciden       decide_n      clk           vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reset high while clk is low

* Output buffers
* decide_p and decide_n see equal loads, since any imbalance there adds
* to the latch offset.
xbp_n             set           decide_p      vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum inverter
xbp_p             set           decide_p      vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum inverter
xbn_n             clear         decide_n      vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum inverter
xbn_p             clear         decide_n      vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum inverter

* Hold
* decide_p falls when latch_inp is above latch_inn and sets q. en low
* clears q, which also keeps the standby operating point off the
* metastable state of the pair.
xq_pa             q_top         clear         vdd           vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NOR3, three in series
xq_pb             q_mid         q_b           q_top         vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NOR3, three in series
xq_pc             q             en_b          q_mid         vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ NOR3, three in series
xq_na             q             clear         vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR3
xq_nb             q             q_b           vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR3
xq_nc             q             en_b          vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR3
xqb_pa            qb_top        set           vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR, two in series
xqb_pb            q_b           q             qb_top        vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR, two in series
xqb_na            q_b           set           vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR
xqb_nb            q_b           q             vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR

.ends orcette_comparator
