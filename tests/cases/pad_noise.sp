* ----------------------------------------------------------------------------
* pad_noise.sp   noise of a matched 6 dB T pad at 290 K
* ----------------------------------------------------------------------------
.title matched 6 dB T pad between noiseless 50 ohm ports

* T pad for 50 ohm and K = 10^(6/20): series 50 (K-1)/(K+1), shunt
* 2*50 K/(K^2-1). The circuit runs at 27 C; dtemp=-10.15 holds the pad
* resistors at 290 K. Source and load resistors are noiseless, so the
* output noise is the pad's alone.
V1  src 0   dc 0 ac 1
Rs  src in  50 noisy=0
R1  in  mid 16.613942 dtemp=-10.15
R2  mid 0   66.931041 dtemp=-10.15
R3  mid out 16.613942 dtemp=-10.15
Rl  out 0   50 noisy=0

.temp 27
* KLU refuses .noise
.options sparse

.control
set num_threads=1
* the noise plots first, while ngspice names them noise1 and noise2
noise v(out) V1 lin 3 2.40e9 2.48e9
write pad_noise.raw noise1.all noise2.all
ac lin 3 2.40e9 2.48e9
set appendwrite
write pad_noise.raw
* the same spectrum once more in V^2/Hz
unset appendwrite
set sqrnoise
noise v(out) V1 lin 3 2.40e9 2.48e9
setplot previous
write pad_noise_sq.raw
.endc
.end
