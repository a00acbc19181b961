* orcette noise: noise figure from 2.04 to 2.84 GHz, source resistors at 290 K
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param code = 16

*----------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------
.include supplies.sp

*----------------------------------------------------------------
* Source and mixer load
*----------------------------------------------------------------
* Both source resistors and the mixer load are noiseless. The post adds
* the source noise of 4 k 290 K 50 ohm from the AC transfer of each side,
* so the figure holds the ports at 290 K at every corner.
vsrcp  srcp  0  dc 0 ac 1
vsrcn  srcn  0  dc 0 ac 0
rsrcp  srcp  inp   50   noisy=0
rsrcn  srcn  inn   50   noisy=0
rmix   outp  outn  100  noisy=0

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
* KLU does not support .noise
.options sparse
.control
set num_threads=1
noise v(outp,outn) vsrcp lin 41 2.04g 2.84g
setplot noise1
write noise.raw
ac lin 41 2.04g 2.84g
let vout = v(outp) - v(outn)
let vd1  = v(xdut.d1p) - v(xdut.d1n)
write ac_p.raw vout vd1
alter vsrcp acmag = 0
alter vsrcn acmag = 1
ac lin 41 2.04g 2.84g
let vout = v(outp) - v(outn)
let vd1  = v(xdut.d1p) - v(xdut.d1n)
write ac_n.raw vout vd1
.endc
.end
