* ----------------------------------------------------------------------------
* pad_noise_diff.sp   noise of a balanced 10 dB pad at 290 K
* ----------------------------------------------------------------------------
.title balanced 10 dB T pad between noiseless 2 x 50 ohm ports

* Each half is a 50 ohm T pad for K = 10^(10/20): series 50 (K-1)/(K+1)
* in each leg on both sides, shunt 2*50 K/(K^2-1) to the virtual ground,
* so twice that across the legs. The circuit runs at 27 C; dtemp=-10.15
* holds the pad resistors at 290 K. Source and load resistors are
* noiseless. Vsp and Vsn sit in series with the source resistors.
Vsp  sp  0   dc 0 ac 1
Vsn  sn  0   dc 0 ac 0
Rsp  sp  ip  50 noisy=0
Rsn  sn  in  50 noisy=0
R1p  ip  mp  25.974693 dtemp=-10.15
R1n  in  mn  25.974693 dtemp=-10.15
R2   mp  mn  70.272837 dtemp=-10.15
R3p  mp  op  25.974693 dtemp=-10.15
R3n  mn  on  25.974693 dtemp=-10.15
Rlp  op  0   50 noisy=0
Rln  on  0   50 noisy=0

.temp 27
* KLU refuses .noise
.options sparse

.control
set num_threads=1
* the noise plots first, while ngspice names them noise1 and noise2
noise v(op,on) Vsp lin 3 2.40e9 2.48e9
write pad_noise_diff.raw noise1.all noise2.all
* the transfer from Vsp, then from Vsn
ac lin 3 2.40e9 2.48e9
write pad_noise_diff_p.raw
alter Vsp acmag = 0
alter Vsn acmag = 1
ac lin 3 2.40e9 2.48e9
write pad_noise_diff_n.raw
.endc
.end
