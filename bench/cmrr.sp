* orcette cmrr: common-mode rejection at 2.44 GHz, ports and mixer load
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param code = 16

*----------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------
.include supplies.sp

*----------------------------------------------------------------
* Ports and device under test
*----------------------------------------------------------------
.include ports.sp

*----------------------------------------------------------------
* Analyses
*----------------------------------------------------------------
.control
set num_threads=1
op
write cmrr_op.raw v(xdut.vreg) v(xdut.rep)
sp lin 3 2.43g 2.45g
write cmrr.raw
.endc
.end
