* orcette sp: mixed-mode S-parameters and stability, 0.1 to 20 GHz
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
let vreg_v = v(xdut.vreg)
print vreg_v
sp lin 61 2.30g 2.60g
write sp_band.raw
sp dec 100 0.1g 20g
write sp_wide.raw
.endc
.end
