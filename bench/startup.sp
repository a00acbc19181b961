* orcette startup: rail start-up after a 1 us supply ramp, three codes
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param code = 0
.param ramp = 1u

*----------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------
vdd    vdd  0  pwl(0 0 {ramp} {vdd})
.include references.sp

*----------------------------------------------------------------
* Source and mixer load
*----------------------------------------------------------------
rsrcp  inp   0     50
rsrcn  inn   0     50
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
* Analyses
*----------------------------------------------------------------
* Every node starts at 0 V, so the run begins from a dead circuit.
.control
set num_threads=1
foreach trim 0 16 31
  alterparam code = $trim
  reset
  tran 2n 20u 0 2n uic
  let supply  = v(vdd)
  let rail    = v(xdut.vreg)
  let replica = v(xdut.rep)
  settype notype supply rail replica
  if $trim = 0
    write startup_00000.raw supply rail replica
  end
  if $trim = 16
    write startup_10000.raw supply rail replica
  end
  if $trim = 31
    write startup_11111.raw supply rail replica
  end
end
.endc
.end
