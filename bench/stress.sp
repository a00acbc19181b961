* orcette stress: stage-3 terminal voltages under a tone at compression
*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param code = 16
.param fin  = 2.44g
.param pin  = -22
* Open-circuit differential EMF of a 100 ohm source that delivers pin
.param vsrc = {sqrt(8*100*1e-3*10**(pin/10))}

*----------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------
.include supplies.sp

*----------------------------------------------------------------
* Source and mixer load
*----------------------------------------------------------------
* The tone ramps in over 5 ns to avoid a charge on the input MIMs that
* depends on the phase at which it starts. -22 dBm is above the input
* 1 dB compression point at every corner.
venv   env   0  pwl(0 0 5n {vsrc})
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
* Analysis
*----------------------------------------------------------------
* The stage-3 terminals are probed as nets, since the drawn core's
* devices are renumbered in its extracted netlist: drains outp and outn,
* gates d2p and d2n, common source t3, body vss.
* Under the tone the stage-3 current rises and vdd3 falls with it, over
* 30 to over 100 ns as the rail and the stage-1 gate bias settle. The
* drain peak falls all the while, so a run cut short overstates it. After
* 250 ns it still moves under 3 mV in 100 periods.
.options klu
.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn) v(xdut.d2p) v(xdut.d2n) v(xdut.t3) v(pin_vss) v(xdut.vdd3)
tran 2p 250n 0 5p
write stress.raw v(outp) v(outn) v(srcp) v(srcn) v(xdut.d2p) v(xdut.d2n) v(xdut.t3) v(pin_vss) v(xdut.vdd3)
.endc
.end
