* ----------------------------------------------------------------------------
* rc4_band_sp.sp   S-parameters of rc4, 2.5 to 3.5 GHz in 0.25 GHz steps
* ----------------------------------------------------------------------------
.title rc4 with in+ 1, in- 2, out+ 3, out- 4
.include rc4.cir

Vinp  inp  0 dc 0 ac 1 portnum 1 z0 50
Vinn  inn  0 dc 0 ac 1 portnum 2 z0 50
Voutp outp 0 dc 0 ac 1 portnum 3 z0 50
Voutn outn 0 dc 0 ac 1 portnum 4 z0 50
X1 inp inn outp outn rc4

.control
set num_threads=1
sp lin 5 2.5e9 3.5e9
write rc4_band_sp.raw
.endc
.end
