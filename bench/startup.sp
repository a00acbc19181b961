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
.include ../circuit/orcette.sp
.include ../circuit/orcette_core.sp
xdut  inp inn outp outn vdd 0 iref trim3 trim2 trim1 trim0  orcette

*----------------------------------------------------------------
* Analyses
*----------------------------------------------------------------
* Every node starts at 0 V, so the run begins from a dead circuit.
.control
set num_threads=1
foreach trim 0 8 15
  alterparam code = $trim
  reset
  tran 2n 20u 0 2n uic
  let supply  = v(vdd)
  let rail    = v(xdut.vreg)
  let replica = v(xdut.rep)
  settype notype supply rail replica
  if $trim = 0
    write startup_0000.raw supply rail replica
  end
  if $trim = 8
    write startup_1000.raw supply rail replica
  end
  if $trim = 15
    write startup_1111.raw supply rail replica
  end
end
.endc
.end
