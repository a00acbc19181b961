* ----------------------------------------------------------------------------
* stress_tone.sp   stage-3 terminal waveforms of known peaks
* ----------------------------------------------------------------------------
.title stage-3 terminals driven by sources of known tones and a slow ramp

* The n drain swings more and the p gate swings more, so each side is
* the worst of one pair. Both drains creep up at 1e5 V/s, which moves
* their peaks by 4.1 mV over 100 periods. The n drain starts 50 mV
* higher, decaying with 3 ns, which only the whole-run peak sees.
.param fin = 2.44g

bsrcp  srcp     0  v = 0.05*sin(2*pi*fin*time)
bsrcn  srcn     0  v = -0.05*sin(2*pi*fin*time)
boutp  outp     0  v = 1.80 - 0.06*sin(2*pi*fin*time) + 1e5*time
boutn  outn     0  v = 1.80 + 0.09*sin(2*pi*fin*time) + 1e5*time + 0.05*exp(-time/3n)
bsub   pin_vss  0  v = -0.01 + 0.005*cos(4*pi*fin*time + 0.5)

.subckt stage3_nets ref
bd2p   d2p   ref  v = 0.70 + 0.25*sin(2*pi*fin*time)
bd2n   d2n   ref  v = 0.70 - 0.15*sin(2*pi*fin*time)
bt3    t3    ref  v = 0.02 + 0.03*cos(4*pi*fin*time)
bvdd3  vdd3  ref  v = 1.79 + 0.002*sin(2*pi*fin*time)
.ends stage3_nets
xdut   0  stage3_nets

.control
set num_threads=1
tran 5p 80n 0 5p
write stress.raw v(outp) v(outn) v(srcp) v(srcn) v(xdut.d2p) v(xdut.d2n) v(xdut.t3) v(pin_vss) v(xdut.vdd3)
write stress_without_t3.raw v(outp) v(outn) v(srcp) v(srcn) v(xdut.d2p) v(xdut.d2n) v(pin_vss) v(xdut.vdd3)
.endc
.end
