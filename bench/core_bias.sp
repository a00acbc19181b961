* orcette core_bias: stage currents of the drawn core against its replica
*----------------------------------------------------------------
* Supplies and bias
*----------------------------------------------------------------
* The rail follows the replica gate through a bench amplifier, in place
* of the regulator, so the core is judged alone.
vdd    vdd   0     {vdd}
irep   vdd   rep   480u
erail  vreg  0     rep  0  1

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
.include ../circuit/orcette_inductor.sp
xcore  in1p in1n s1p s1n t1 d1p d1n d2p d2n t2 outp outn t3 vreg rep vdd 0 vdd3 0  orcette_core
rinp   in1p  0  50
rinn   in1n  0  50

* Inductors, with their series resistance at DC
xlsp   s1p   t1    orcette_inductor l=0.5n
xlsn   s1n   t1    orcette_inductor l=0.5n
xlt1   t1    0     orcette_inductor l=0.95n
vd1p   vreg  ld1p  0
vd1n   vreg  ld1n  0
xld1p  ld1p  d1p   orcette_inductor l=2.0n
xld1n  ld1n  d1n   orcette_inductor l=2.0n
xlt2   t2    0     orcette_inductor l=1.6n
vd2p   vreg  ld2p  0
vd2n   vreg  ld2n  0
xld2p  ld2p  d2p   orcette_inductor l=1.68n
xld2n  ld2n  d2n   orcette_inductor l=1.68n
xlt3   t3    0     orcette_inductor l=1.0n
xld3p  vdd3  outp  orcette_inductor l=2.0n
xld3n  vdd3  outn  orcette_inductor l=2.0n

*----------------------------------------------------------------
* Measures
*----------------------------------------------------------------
.control
set num_threads=1
op
let irep = 480u
let stage1_ratio = (i(vd1p) + i(vd1n)) / (6.5 * irep)
let stage2_ratio = (i(vd2p) + i(vd2n)) / (4 * irep)
print stage1_ratio stage2_ratio
.endc
.end
