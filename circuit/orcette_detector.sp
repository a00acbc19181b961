*------------------------------------------------------------------------------
* orcette_detector.sp   chopped detector pair with pad taps
*------------------------------------------------------------------------------
.subckt orcette_detector inp inn outp outn en swap det_a det_b vdd vss

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------

* Enable and swap complements
xen_n             en_b          en            vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum inverter
xen_p             en_b          en            vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum inverter
xswap_n           swap_b        swap          vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum inverter
xswap_p           swap_b        swap          vdd           vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum inverter

* Switch drive
* straight is en and not swap, crossed is en and swap. Both come from NOR
* gates, so every tap switch is open while en is low.
xnor_straight_pa  nor_straight  en_b          vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series pfets at twice the inverter
xnor_straight_pb  straight      swap          nor_straight  vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series pfets at twice the inverter
xnor_straight_na  straight      en_b          vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum
xnor_straight_nb  straight      swap          vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum
xnor_crossed_pa   nor_crossed   en_b          vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series pfets at twice the inverter
xnor_crossed_pb   crossed       swap_b        nor_crossed   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ series pfets at twice the inverter
xnor_crossed_na   crossed       en_b          vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum
xnor_crossed_nb   crossed       swap_b        vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------

* Gain-stage reference
xref_en           ref_top       en_b          vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ enable, a few mV at 9 uA
xref_r            ref_top       bias_rf       vss           sky130_fd_pr__res_high_po         w=0.35  l=119.46 $ 120k, 9 uA at tt, which keeps ff, -40 C, 1.98 V under 1 mA
xref              bias_rf       bias_rf       vss           vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one 2 um finger, the unit of both gain stages
xref_off          bias_rf       en_b          vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ holds the gain stages off
xref_c            bias_rf       vss           sky130_fd_pr__cap_mim_m3_1                      w=16    l=16     $ 0.5 pF, keeps chain A off chain B through the gate resistors

* Detector reference
xdref_en          dref_top      en_b          vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ enable
xdref_r           dref_top      bias_det      vss           sky130_fd_pr__res_high_po         w=0.35  l=124.48 $ 125k, 10 uA at tt, so the bias settles 130 ns after en
xdref             bias_det      bias_det      vss           vss  sky130_fd_pr__nfet_01v8      w=64    l=0.15  nf=4  ad=9.28   as=13.92  pd=65.16  ps=97.74  $ eight detector devices, 1.8 uA in each
xdref_off         bias_det      en_b          vss           vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ holds the detectors off
xdref_c           bias_det      vss           sky130_fd_pr__cap_mim_m3_1                      w=7     l=7      $ 0.1 pF, its noise reaches both detectors alike

*------------------------------------------------------------------------------
* Taps
*------------------------------------------------------------------------------

* Both taps show the same 41 units to their switches, so whatever hangs
* behind a switch scales the two taps alike and the balance is the unit
* ratio 41 / 5 = 8.2 (18.28 dB). The input tap has no shunt plate, so with
* en low the pads see little more than the switch junctions.

* Input tap, p side
xtap_inp_0        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_1        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_2        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_3        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_4        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_5        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_6        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_7        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_8        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_9        inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_10       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_11       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_12       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_13       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_14       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_15       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_16       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_17       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_18       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_19       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_20       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_21       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_22       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_23       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_24       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_25       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_26       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_27       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_28       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_29       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_30       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_31       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_32       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_33       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_34       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_35       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_36       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_37       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_38       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_39       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inp_40       inp           tap_inp       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series

* Input tap, n side
xtap_inn_0        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_1        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_2        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_3        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_4        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_5        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_6        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_7        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_8        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_9        inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_10       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_11       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_12       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_13       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_14       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_15       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_16       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_17       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_18       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_19       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_20       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_21       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_22       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_23       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_24       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_25       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_26       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_27       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_28       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_29       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_30       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_31       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_32       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_33       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_34       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_35       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_36       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_37       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_38       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_39       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_inn_40       inn           tap_inn       sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series

* Output tap, p side
xtap_outp_s0      outp          tap_outp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outp_s1      outp          tap_outp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outp_s2      outp          tap_outp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outp_s3      outp          tap_outp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outp_s4      outp          tap_outp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outp_h0      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h1      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h2      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h3      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h4      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h5      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h6      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h7      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h8      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h9      tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h10     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h11     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h12     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h13     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h14     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h15     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h16     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h17     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h18     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h19     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h20     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h21     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h22     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h23     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h24     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h25     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h26     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h27     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h28     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h29     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h30     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h31     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h32     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h33     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h34     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outp_h35     tap_outp      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt

* Output tap, n side
xtap_outn_s0      outn          tap_outn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outn_s1      outn          tap_outn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outn_s2      outn          tap_outn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outn_s3      outn          tap_outn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outn_s4      outn          tap_outn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, series
xtap_outn_h0      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h1      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h2      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h3      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h4      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h5      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h6      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h7      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h8      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h9      tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h10     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h11     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h12     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h13     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h14     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h15     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h16     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h17     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h18     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h19     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h20     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h21     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h22     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h23     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h24     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h25     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h26     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h27     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h28     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h29     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h30     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h31     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h32     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h33     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h34     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt
xtap_outn_h35     tap_outn      vss           sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, shunt

*------------------------------------------------------------------------------
* Chop switches
*------------------------------------------------------------------------------

* lvt, because the gates sit at 0.75 V and a standard nfet barely conducts
* there at ss, -40 C, 1.62 V.
xsw_inp_a         tap_inp       straight      gate_ap       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt, 0.5 kohm, small junctions for the pads with en low
xsw_outp_b        tap_outp      straight      gate_bp       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt, 0.5 kohm, small junctions for the pads with en low
xsw_inp_b         tap_inp       crossed       gate_bp       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt, 0.5 kohm, small junctions for the pads with en low
xsw_outp_a        tap_outp      crossed       gate_ap       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt, 0.5 kohm, small junctions for the pads with en low
xsw_inn_a         tap_inn       straight      gate_an       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt, 0.5 kohm, small junctions for the pads with en low
xsw_outn_b        tap_outn      straight      gate_bn       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt, 0.5 kohm, small junctions for the pads with en low
xsw_inn_b         tap_inn       crossed       gate_bn       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt, 0.5 kohm, small junctions for the pads with en low
xsw_outn_a        tap_outn      crossed       gate_an       vss  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt, 0.5 kohm, small junctions for the pads with en low

*------------------------------------------------------------------------------
* Chain A
*------------------------------------------------------------------------------

* First gain stage
xrg_ap            bias_rf       gate_ap       vss           sky130_fd_pr__res_high_po         w=0.35  l=19.1   $ 20k, ten times the tap impedance
xrg_an            bias_rf       gate_an       vss           sky130_fd_pr__res_high_po         w=0.35  l=19.1   $ 20k, ten times the tap impedance
xgain_ap          stage1_ap     gate_ap       vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ four reference fingers, 77 uA, gm/ID 14
xgain_an          stage1_an     gate_an       vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ four reference fingers, 77 uA, gm/ID 14
xload_ap          vdd           stage1_ap     vss           sky130_fd_pr__res_high_po         w=0.35  l=5.05   $ 6k, gain 2.7 at 2.44 GHz
xload_an          vdd           stage1_an     vss           sky130_fd_pr__res_high_po         w=0.35  l=5.05   $ 6k, gain 2.7 at 2.44 GHz

* Second gain stage
xtail_a           tail_a        bias_rf       vss           vss  sky130_fd_pr__nfet_01v8      w=24    l=0.15  nf=12 ad=3.48   as=4.06   pd=27.48  ps=32.06  $ twelve reference fingers at the reference VDS, 130 uA
xpair_ap          stage2_an     stage1_ap     tail_a        vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ density of the first stage
xpair_an          stage2_ap     stage1_an     tail_a        vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ density of the first stage
xload2_ap         vdd           stage2_ap     vss           sky130_fd_pr__res_high_po         w=0.35  l=7.06   $ 8k, gain 3.3 into the detector
xload2_an         vdd           stage2_an     vss           sky130_fd_pr__res_high_po         w=0.35  l=7.06   $ 8k, gain 3.3 into the detector

* Detector
xcc_ap_0          stage2_ap     sense_ap      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_ap_1          stage2_ap     sense_ap      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_ap_2          stage2_ap     sense_ap      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_ap_3          stage2_ap     sense_ap      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_ap_4          stage2_ap     sense_ap      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_ap_5          stage2_ap     sense_ap      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_ap_6          stage2_ap     sense_ap      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_ap_7          stage2_ap     sense_ap      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_an_0          stage2_an     sense_an      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_an_1          stage2_an     sense_an      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_an_2          stage2_an     sense_an      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_an_3          stage2_an     sense_an      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_an_4          stage2_an     sense_an      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_an_5          stage2_an     sense_an      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_an_6          stage2_an     sense_an      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_an_7          stage2_an     sense_an      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xrb_ap            bias_det      sense_ap      vss           sky130_fd_pr__res_high_po         w=0.35  l=49.21  $ 50k, 35 MHz high-pass with the coupling
xrb_an            bias_det      sense_an      vss           sky130_fd_pr__res_high_po         w=0.35  l=49.21  $ 50k, 35 MHz high-pass with the coupling
xdet_ap           det_a         sense_ap      vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ weak inversion, 1.8 uA, gm/ID 25
xdet_an           det_a         sense_an      vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ weak inversion, 1.8 uA, gm/ID 25
xrdet_a           vdd           det_a         vss           sky130_fd_pr__res_high_po         w=0.69  l=507.69 $ 240k, 0.85 V at tt, wide for matching
xcdet_a           det_a         vss           sky130_fd_pr__cap_mim_m3_1                      w=7     l=7      $ 0.1 pF, 25 ns with the load

*------------------------------------------------------------------------------
* Chain B
*------------------------------------------------------------------------------

* First gain stage
xrg_bp            bias_rf       gate_bp       vss           sky130_fd_pr__res_high_po         w=0.35  l=19.1   $ 20k, ten times the tap impedance
xrg_bn            bias_rf       gate_bn       vss           sky130_fd_pr__res_high_po         w=0.35  l=19.1   $ 20k, ten times the tap impedance
xgain_bp          stage1_bp     gate_bp       vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ four reference fingers, 77 uA, gm/ID 14
xgain_bn          stage1_bn     gate_bn       vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ four reference fingers, 77 uA, gm/ID 14
xload_bp          vdd           stage1_bp     vss           sky130_fd_pr__res_high_po         w=0.35  l=5.05   $ 6k, gain 2.7 at 2.44 GHz
xload_bn          vdd           stage1_bn     vss           sky130_fd_pr__res_high_po         w=0.35  l=5.05   $ 6k, gain 2.7 at 2.44 GHz

* Second gain stage
xtail_b           tail_b        bias_rf       vss           vss  sky130_fd_pr__nfet_01v8      w=24    l=0.15  nf=12 ad=3.48   as=4.06   pd=27.48  ps=32.06  $ twelve reference fingers at the reference VDS, 130 uA
xpair_bp          stage2_bn     stage1_bp     tail_b        vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ density of the first stage
xpair_bn          stage2_bp     stage1_bn     tail_b        vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ density of the first stage
xload2_bp         vdd           stage2_bp     vss           sky130_fd_pr__res_high_po         w=0.35  l=7.06   $ 8k, gain 3.3 into the detector
xload2_bn         vdd           stage2_bn     vss           sky130_fd_pr__res_high_po         w=0.35  l=7.06   $ 8k, gain 3.3 into the detector

* Detector
xcc_bp_0          stage2_bp     sense_bp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bp_1          stage2_bp     sense_bp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bp_2          stage2_bp     sense_bp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bp_3          stage2_bp     sense_bp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bp_4          stage2_bp     sense_bp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bp_5          stage2_bp     sense_bp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bp_6          stage2_bp     sense_bp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bp_7          stage2_bp     sense_bp      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bn_0          stage2_bn     sense_bn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bn_1          stage2_bn     sense_bn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bn_2          stage2_bn     sense_bn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bn_3          stage2_bn     sense_bn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bn_4          stage2_bn     sense_bn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bn_5          stage2_bn     sense_bn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bn_6          stage2_bn     sense_bn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xcc_bn_7          stage2_bn     sense_bn      sky130_fd_pr__cap_mim_m3_1                      w=2     l=2      $ unit plate, coupling
xrb_bp            bias_det      sense_bp      vss           sky130_fd_pr__res_high_po         w=0.35  l=49.21  $ 50k, 35 MHz high-pass with the coupling
xrb_bn            bias_det      sense_bn      vss           sky130_fd_pr__res_high_po         w=0.35  l=49.21  $ 50k, 35 MHz high-pass with the coupling
xdet_bp           det_b         sense_bp      vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ weak inversion, 1.8 uA, gm/ID 25
xdet_bn           det_b         sense_bn      vss           vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74  $ weak inversion, 1.8 uA, gm/ID 25
xrdet_b           vdd           det_b         vss           sky130_fd_pr__res_high_po         w=0.69  l=507.69 $ 240k, 0.85 V at tt, wide for matching
xcdet_b           det_b         vss           sky130_fd_pr__cap_mim_m3_1                      w=7     l=7      $ 0.1 pF, 25 ns with the load

.ends orcette_detector
