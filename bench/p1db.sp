* orcette p1db: gain compression of a 2.44 GHz tone over stepped input power
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param code = 8
.param fin  = 2.44g
* Open-circuit differential EMF of a 100 ohm source that delivers p dBm
.func emf(p) {sqrt(8*100*1e-3*10**(p/10))}

*----------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------
.include supplies.sp

*----------------------------------------------------------------
* Source and mixer load
*----------------------------------------------------------------
* The power steps up within one run, and each step is measured over
* its last 20 periods. A stronger tone draws more rectified current
* from the rail, which the regulator and the 20 kohm stage-1 gate bias
* take up with time constants of 40 to 130 ns. Started afresh from the
* operating point, each power would need about 450 ns to settle within
* 0.02 dB, while 170 ns after a step of 1 dB from a settled power leave
* about 0.03 dB. Each step ramps over 5 ns to avoid a charge on the
* input MIMs that depends on the phase at which the tone changes.
*
*      ramp end  EMF              step end  EMF
venv  env  0  pwl(
+        0n       0
+        5n  {emf(-45)}             100n  {emf(-45)}
+      105n  {emf(-40)}             170n  {emf(-40)}
+      175n  {emf(-36)}             260n  {emf(-36)}
+      265n  {emf(-33)}             370n  {emf(-33)}
+      375n  {emf(-30)}             520n  {emf(-30)}
+      525n  {emf(-28)}             690n  {emf(-28)}
+      695n  {emf(-27)}             860n  {emf(-27)}
+      865n  {emf(-26)}            1030n  {emf(-26)}
+     1035n  {emf(-25)}            1200n  {emf(-25)}
+     1205n  {emf(-24)}            1370n  {emf(-24)}
+     1375n  {emf(-23)}            1540n  {emf(-23)}
+     1545n  {emf(-22)}            1710n  {emf(-22)}
+     1715n  {emf(-21)}            1880n  {emf(-21)}
+     1885n  {emf(-19)}            2030n  {emf(-19)} )
bsrcp  srcp  0     v = v(env)/2*sin(2*pi*fin*time)
bsrcn  srcn  0     v = -v(env)/2*sin(2*pi*fin*time)
rsrcp  srcp  inp   50
rsrcn  srcn  inn   50
rmix   outp  outn  100

*----------------------------------------------------------------
* Device under test
*----------------------------------------------------------------
.include ../circuit/orcette.sp
.include ../circuit/orcette_core.sp
xdut  inp inn outp outn vdd 0 iref trim3 trim2 trim1 trim0  orcette

*----------------------------------------------------------------
* Analysis
*----------------------------------------------------------------
* KLU is about a fifth faster here than the default solver.
.options klu
.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn) v(env)
tran 2p 2030n 0 10p
write p1db.raw v(outp) v(outn) v(srcp) v(srcn) v(env)
.endc
.end
