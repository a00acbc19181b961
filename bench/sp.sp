* orcette sp: mixed-mode S-parameters, stability and supply ripple, 0.1 to 20 GHz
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

* Supply ripple on the board's vdd to the output common mode, taken
* against the output ports' return
alter vp1 acmag = 0
alter vdd acmag = 1
ac dec 200 0.1g 20g
let ripple_cm = (v(outp) + v(outn)) / 2 - v(ref)
write ripple.raw ripple_cm
.endc
.end
