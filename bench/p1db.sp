* orcette p1db: gain compression of a 2.44 GHz tone over stepped input power
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param code = 16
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
* take up with time constants from 30 to over 100 ns. Started afresh
* from the operating point, each power would need about 450 ns to
* settle within 0.02 dB. After a 1 dB step from a settled power, 170 ns
* leave about 0.05 dB and 240 ns about 0.02 dB, so the steps around the
* expected compression point are held longest. Each step ramps over
* 5 ns to avoid a charge on the input MIMs that depends on the phase at
* which the tone changes.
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
+      695n  {emf(-27)}             930n  {emf(-27)}
+      935n  {emf(-26)}            1170n  {emf(-26)}
+     1175n  {emf(-25)}            1410n  {emf(-25)}
+     1415n  {emf(-24)}            1650n  {emf(-24)}
+     1655n  {emf(-23)}            1890n  {emf(-23)}
+     1895n  {emf(-22)}            2040n  {emf(-22)}
+     2045n  {emf(-21)}            2160n  {emf(-21)}
+     2165n  {emf(-19)}            2280n  {emf(-19)} )
bsrcp  srcp  0     v = v(env)/2*sin(2*pi*fin*time)
bsrcn  srcn  0     v = -v(env)/2*sin(2*pi*fin*time)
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
* KLU is about a fifth faster here than the default solver.
.options klu
.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn) v(env)
tran 2p 2280n 0 10p
write p1db.raw v(outp) v(outn) v(srcp) v(srcn) v(env)
.endc
.end
