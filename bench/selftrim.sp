* orcette selftrim: whole self-trim loop with the search in Icarus Verilog
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
* The static pins' code reaches the logic's pins[4:0] only, which the
* search ignores with mode = 1.
.param code = 16

* Calibration tone
.param fin  = 2.44g
.param pin  = -40
* Open-circuit differential EMF of a 100 ohm source that delivers pin
.param vsrc = {sqrt(8*100*1e-3*10**(pin/10))}

* Logic and run
.param wake_cycles   = 4
.param settle_cycles = 16
.param chop_cycles   = 4
.param tclk          = 20n
.param tedge         = 200p
.param trst          = 20n
.param tstart        = 100n
* 40 ps halved the run at tt (713 s against 1303 s of ngspice) but
* flipped the fourth decision, and the loop found 10011b for 10000b.
.param tstep         = 20p
* The run stops once done rises, or at the longest search plus ten cycles
.csparam tmax  = {tstart + (wake_cycles + 5*(settle_cycles + chop_cycles + 2) + 10)*tclk}
.csparam tstep = {tstep}

*----------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------
* The references' trim pins feed the logic, and their self-trim tie-offs
* stay unconnected.
.include supplies.sp

*----------------------------------------------------------------
* Calibration tone and mixer load
*----------------------------------------------------------------
vsrcp  srcp  0     dc 0 sin(0 {vsrc/2} {fin})
vsrcn  srcn  0     dc 0 sin(0 {-vsrc/2} {fin})
rsrcp  srcp  inp   50
rsrcn  srcn  inn   50
rmix   outp  outn  100

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
.include package.sp
.include ../circuit/orcette.sp
.include ../circuit/orcette_core.sp
xpkg  inp inn vdd 0  pin_inp pin_inn pin_vdd pin_vss pin_vss3  orcette_package
xdut  pin_inp pin_inn outp outn pin_vdd pin_vss pin_vss3 iref code4 code3 code2 code1 code0
+     search_en search_az search_swap search_latch q  orcette

*----------------------------------------------------------------
* Logic inputs
*----------------------------------------------------------------
vclk   clks    0  pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk   clks    clk      50
vrst   rsts    0  pwl(0 0 {trst} 0 {trst + tedge} {vdd})
rrst   rsts    rst_n    1k
vstart starts  0  pwl(0 0 {tstart} 0 {tstart + tedge} {vdd} {tstart + 3*tclk} {vdd} {tstart + 3*tclk + tedge} 0)
rstart starts  start    1k
vmode  modes   0  {vdd}
rmode  modes   mode     1k

*----------------------------------------------------------------
* Search logic
*----------------------------------------------------------------
* d_cosim takes the first node of each list as the vector's top bit, so
* the lists follow the wrapper's {clk, rst_n, start, mode, q, pins} and
* {~code[4], code[3:0], done, en, az, swap, latch}. orcette.selftrim
* compiles the wrapper and the RTL to orcette_search_cosim.vvp in the run
* folder.
ain    [clk rst_n start mode q trim4 trim3 trim2 trim1 trim0]
+      [d_clk d_rst_n d_start d_mode d_q d_pin4 d_pin3 d_pin2 d_pin1 d_pin0]  to_logic
asearch [d_clk d_rst_n d_start d_mode d_q d_pin4 d_pin3 d_pin2 d_pin1 d_pin0]
+       [d_code4_n d_code3 d_code2 d_code1 d_code0 d_done d_en d_az d_swap d_latch]  search
aout   [d_code4_n d_code3 d_code2 d_code1 d_code0 d_done d_en d_az d_swap d_latch]
+      [l_code4_n l_code3 l_code2 l_code1 l_code0 l_done l_en l_az l_swap l_latch]  to_die

* Every bridge and the logic's clock-to-output get their delays here,
* since XSPICE's default of 1 ns is longer than a real flop.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model search   d_cosim simulation="ivlng" sim_args=["orcette_search_cosim.vvp"] delay=300p
.model to_die   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

*----------------------------------------------------------------
* Output buffers
*----------------------------------------------------------------
* The kit's standard cells on the die's rails drive every logic output,
* so no ideal source reaches the analog blocks. orcette.selftrim adds
* sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__inv_2 from the kit. code4
* comes inverted from the logic, so the operating point, taken with every
* logic output low, holds midscale 10000b as the reset does.
xbcode4 l_code4_n pin_vss pin_vss pin_vdd pin_vdd code4       sky130_fd_sc_hd__inv_2
xbcode3 l_code3 pin_vss pin_vss pin_vdd pin_vdd code3         sky130_fd_sc_hd__buf_2
xbcode2 l_code2 pin_vss pin_vss pin_vdd pin_vdd code2         sky130_fd_sc_hd__buf_2
xbcode1 l_code1 pin_vss pin_vss pin_vdd pin_vdd code1         sky130_fd_sc_hd__buf_2
xbcode0 l_code0 pin_vss pin_vss pin_vdd pin_vdd code0         sky130_fd_sc_hd__buf_2
xbdone  l_done  pin_vss pin_vss pin_vdd pin_vdd done          sky130_fd_sc_hd__buf_2
xben    l_en    pin_vss pin_vss pin_vdd pin_vdd search_en     sky130_fd_sc_hd__buf_2
xbaz    l_az    pin_vss pin_vss pin_vdd pin_vdd search_az     sky130_fd_sc_hd__buf_2
xbswap  l_swap  pin_vss pin_vss pin_vdd pin_vdd search_swap   sky130_fd_sc_hd__buf_2
xblatch l_latch pin_vss pin_vss pin_vdd pin_vdd search_latch  sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------
* End of the search
*----------------------------------------------------------------
* done may be high from reset, so it counts only once the start edge has
* passed the synchronizer. The RC lets the code's own buffers settle
* before the run stops.
bwatch watch   0  v = (time > tstart + 4*tclk) * v(done)
rwatch watch   watched  10k
cwatch watched 0        1p

*----------------------------------------------------------------
* Analysis
*----------------------------------------------------------------
.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(watched)
save v(search_en) v(search_az) v(search_swap) v(search_latch) v(q) v(clk)
save v(xdut.det_a) v(xdut.det_b) v(outp) v(outn) v(pin_inp) v(pin_inn) v(pin_vdd)
* Any XSPICE device drops trtol from 7 to 1 for the whole circuit, which
* cuts the tone's time step to under 20 ps and triples the run. xtrtol
* keeps the 7 of the other benches.
set xtrtol=7
stop when v(watched) > 0.5
tran 2p $&tmax 0 $&tstep
write selftrim.raw
rusage trantime
.endc
.end
