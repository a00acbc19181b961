* ----------------------------------------------------------------------------
* rc_formats.sp   RC low-pass written as binary and ASCII raw files
* ----------------------------------------------------------------------------
.title RC low-pass, 1 kohm and 1 pF

* H = 1/(1 + j 2 pi f R C); the step answer is 1 - exp(-t/(R C)).
V1  in  0   dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)
R1  in  out 1k
C1  out 0   1p

.control
set num_threads=1
ac dec 5 1e6 1e9
write rc.raw
set filetype=ascii
write rc_ascii.raw
tran 20p 5n
set appendwrite
write rc_ascii.raw
set filetype=binary
write rc.raw
.endc
.end
