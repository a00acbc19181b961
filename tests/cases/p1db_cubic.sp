* ----------------------------------------------------------------------------
* p1db_cubic.sp   stepped tone through a cubic limiter of known P1dB
* ----------------------------------------------------------------------------
.title stepped 2.44 GHz tone through a cubic limiter, 100 ohm ports

* The input is matched, so vd = E/2 and the transducer gain of the
* fundamental is a1 - (3/16) a3 E^2. It is 1 dB below a1 where
* E^2 = 16 (1 - 10^(-1/20)) a1 / (3 a3), and the available power is
* E^2 / 800 ohm. a3 puts that point at p1 dBm.
.param fin = 2.44g
.param a1  = 7
.param p1  = -25.4
.param a3  = {16*(1-10**(-0.05))*a1/(3*800*1e-3*10**(p1/10))}
.func emf(p) {sqrt(8*100*1e-3*10**(p/10))}

venv   env   0  pwl(
+   0n  0
+   1n  {emf(-45)}   56n  {emf(-45)}
+  57n  {emf(-34)}  112n  {emf(-34)}
+ 113n  {emf(-30)}  168n  {emf(-30)}
+ 169n  {emf(-28)}  224n  {emf(-28)}
+ 225n  {emf(-27)}  280n  {emf(-27)}
+ 281n  {emf(-26)}  336n  {emf(-26)}
+ 337n  {emf(-25)}  392n  {emf(-25)}
+ 393n  {emf(-24)}  448n  {emf(-24)}
+ 449n  {emf(-23)}  504n  {emf(-23)}
+ 505n  {emf(-21)}  560n  {emf(-21)} )
bsrcp  srcp  0     v = v(env)/2*sin(2*pi*fin*time)
bsrcn  srcn  0     v = -v(env)/2*sin(2*pi*fin*time)
rsrcp  srcp  inp   50
rsrcn  srcn  inn   50
rin    inp   inn   100
boutp  outp  0     v = 0.5*(a1*v(inp,inn) - a3*v(inp,inn)*v(inp,inn)*v(inp,inn))
boutn  outn  0     v = -0.5*(a1*v(inp,inn) - a3*v(inp,inn)*v(inp,inn)*v(inp,inn))
rmix   outp  outn  100

.control
set num_threads=1
tran 2p 560n 0 10p
write p1db.raw v(outp) v(outn) v(srcp) v(srcn) v(env)
.endc
.end
