* orcette tran: transient gain of a -40 dBm tone at 2.44 GHz
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param code = 16
.param fin  = 2.44g
.param pin  = -40
* Open-circuit differential EMF of a 100 ohm source that delivers pin
.param vsrc = {sqrt(8*100*1e-3*10**(pin/10))}

*----------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------
.include supplies.sp

*----------------------------------------------------------------
* Source and mixer load
*----------------------------------------------------------------
* A common-mode pulse under both sides at 2 ns kicks any common-mode
* oscillation, which a balanced start from the operating point would not.
vkick  kick  0  pwl(0 0 2n 0 2.05n 20m 2.1n 0)
vsrcp  srcp  kick  dc 0 sin(0 {vsrc/2} {fin})
vsrcn  srcn  kick  dc 0 sin(0 {-vsrc/2} {fin})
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
xdut  pin_inp pin_inn outp outn pin_vdd pin_vss pin_vss3 iref trim4 trim3 trim2 trim1 trim0 en az swap latch q  orcette

*----------------------------------------------------------------
* Analysis
*----------------------------------------------------------------
* The inductor DC drops come from the operating point, and the stage
* currents from the inductors that carry them: Ls for one
* stage-1 side, the tails for both sides of stages 2 and 3.
.control
set num_threads=1
op
let drop_ls  = v(xdut.s1p) - v(xdut.t1)
let drop_lt1 = v(xdut.t1) - v(pin_vss)
let drop_ld1 = v(xdut.vreg) - v(xdut.d1p)
let drop_lt2 = v(xdut.t2) - v(pin_vss)
let drop_ld2 = v(xdut.vreg) - v(xdut.d2p)
let drop_lt3 = v(xdut.t3) - v(pin_vss3)
let drop_ld3 = v(xdut.vdd3) - v(outp)
settype notype drop_ls drop_lt1 drop_ld1 drop_lt2 drop_ld2 drop_lt3 drop_ld3
write drops.raw drop_ls drop_lt1 drop_ld1 drop_lt2 drop_ld2 drop_lt3 drop_ld3
save v(outp) v(outn) v(srcp) v(srcn) v(vdd) i(vdd) v(xdut.t3)
* The replica current is taken from the DAC's output cascodes, since the
* drawn core's devices are renumbered in its extracted netlist.
save @m.xdut.xdac.xcasc_base.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcasc_bit3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcasc_bit2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcasc_bit1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcasc_bit0.msky130_fd_pr__pfet_01v8[id]
save i(l.xdut.xlsp.l1) i(l.xdut.xlt2.l1) i(l.xdut.xlt3.l1)
tran 2p 30n 0 5p
let rep_current    = @m.xdut.xdac.xcasc_base.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcasc_bit4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcasc_bit3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcasc_bit2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcasc_bit1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcasc_bit0.msky130_fd_pr__pfet_01v8[id]
let stage1_current = i(l.xdut.xlsp.l1)
let stage2_current = i(l.xdut.xlt2.l1)/2
let stage3_current = i(l.xdut.xlt3.l1)/2
let vds3           = v(outp) - v(xdut.t3)
* write names a vector of type current i(name), so the types are dropped
settype notype rep_current stage1_current stage2_current stage3_current
write tran.raw v(outp) v(outn) v(srcp) v(srcn) v(vdd) i(vdd) rep_current stage1_current stage2_current stage3_current vds3

* Stage-3 current at both supply ends, from the operating point
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  op
  let stage3_current = i(l.xdut.xlt3.l1)/2
  settype notype stage3_current
  write stage3_{$supply}.raw stage3_current
end
.endc
.end
