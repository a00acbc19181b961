* orcette overload: device peaks and gain recovery after a 0 dBm tone
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param code = 16
.param fin    = 2.44g
.param pprobe = -40
.param pin    = 0
.param ramp   = 5n
.param onset  = 60n
.param hold   = 200n
.param stop   = 700n
* Open-circuit differential EMF of a 100 ohm source that delivers p dBm
.func emf(p) {sqrt(8*100*1e-3*10**(p/10))}

*----------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------
.include supplies.sp

*----------------------------------------------------------------
* Source and mixer load
*----------------------------------------------------------------
* One source carries the probe throughout and the strong tone between
* its ramps, so the gain before and after is read from the same tone.
venv   env   0  pwl(
+        0                       0
+      {ramp}                    {emf(pprobe)}
+      {onset}                   {emf(pprobe)}
+      {onset+ramp}              {emf(pin)}
+      {onset+ramp+hold}         {emf(pin)}
+      {onset+2*ramp+hold}       {emf(pprobe)}
+      {stop}                    {emf(pprobe)} )
bsrcp  srcp  0  v = v(env)/2*sin(2*pi*fin*time)
bsrcn  srcn  0  v = -v(env)/2*sin(2*pi*fin*time)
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
* ESD sidewall capacitance
*----------------------------------------------------------------
* In ngspice 45 the kit's pw2nd diode model steps its sidewall junction
* charge by 0.8 fC (72 um of edge) as the forward bias crosses half of
* php, 0.1 V, and the transient stops with "timestep too small" the
* first time an input pin goes 0.1 V below vss. The step grows with the
* perimeter and vanishes with cjsw = 0. pd2nw steps by 0.26 fC at
* 0.37 V forward, at 27 C. The sidewall capacitance of the four diodes is therefore taken
* out of their models in the analysis below and put back here as linear
* capacitors at its value at the operating point, at 27 C.
csidenp  pin_vss  pin_inp  2.2f        $ pw2nd, 72 um of edge at 0 V
csidenn  pin_vss  pin_inn  2.2f
csidepp  pin_inp  pin_vdd  4.6f        $ pd2nw, 72 um of edge at -1.8 V
csidepn  pin_inn  pin_vdd  4.6f

*----------------------------------------------------------------
* Analysis
*----------------------------------------------------------------
* Every net on which a MOSFET terminal sits is saved, named as in the
* extracted core, the schematics and the package; the post checks that
* none is missing. The ESD currents are saved with their capacitive
* part, which the post takes out.
.options klu
.control
set num_threads=1
altermod xpkg.xpadp.xdn:ndiode cjsw = 0
altermod xpkg.xpadn.xdn:ndiode cjsw = 0
altermod xpkg.xpadp.xdp:pdiode cjsw = 0
altermod xpkg.xpadn.xdp:pdiode cjsw = 0
save v(env) v(srcp) v(srcn) v(outp) v(outn)
save v(pin_inp) v(pin_inn) v(pin_vdd) v(pin_vss) v(pin_vss3) v(iref)
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
save v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n) v(xdut.s1p) v(xdut.s1n)
save v(xdut.t2) v(xdut.t3) v(xdut.vreg) v(xdut.rep) v(xdut.ibias) v(xdut.sense_dac)
save v(xdut.xcore.xs1_gp) v(xdut.xcore.xs1_gn) v(xdut.xcore.xrep_src)
save v(xdut.xreg.gate) v(xdut.xreg.mirror) v(xdut.xreg.tail)
save v(xdut.xdac.tail) v(xdut.xdac.load) v(xdut.xdac.mirror_gate) v(xdut.xdac.cascode_bias)
save v(xdut.xdac.ref_drain) v(xdut.xdac.base_drain) v(xdut.xdac.ibias_drain)
save v(xdut.xdac.bit4_drain) v(xdut.xdac.bit3_drain) v(xdut.xdac.bit2_drain) v(xdut.xdac.bit1_drain) v(xdut.xdac.bit0_drain)
save v(xdut.xdac.cascode4) v(xdut.xdac.cascode3) v(xdut.xdac.cascode2) v(xdut.xdac.cascode1) v(xdut.xdac.cascode0)
save v(xdut.xdac.enable4) v(xdut.xdac.enable3) v(xdut.xdac.enable2) v(xdut.xdac.enable1) v(xdut.xdac.enable0)
save v(xdut.xdac.trim4_n) v(xdut.xdac.trim3_n) v(xdut.xdac.trim2_n) v(xdut.xdac.trim1_n) v(xdut.xdac.trim0_n)
save @d.xpkg.xpadp.xdn.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xpkg.xpadp.xdn.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
save @d.xpkg.xpadn.xdn.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xpkg.xpadn.xdn.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
save @d.xpkg.xpadp.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xpkg.xpadp.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
save @d.xpkg.xpadn.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xpkg.xpadn.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
tran 2p 700n 0 5p
write overload.raw
.endc
.end
