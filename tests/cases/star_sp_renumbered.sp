* ----------------------------------------------------------------------------
* star_sp_renumbered.sp   S-parameters of star4, ports renumbered
* ----------------------------------------------------------------------------
.title star4 with in+ 3, in- 1, out+ 4, out- 2
.include star4.cir

Vinp  inp  0 dc 0 ac 1 portnum 3 z0 50
Vinn  inn  0 dc 0 ac 1 portnum 1 z0 50
Voutp outp 0 dc 0 ac 1 portnum 4 z0 50
Voutn outn 0 dc 0 ac 1 portnum 2 z0 50
X1 inp inn outp outn star4

.control
set num_threads=1
sp lin 3 2.40e9 2.48e9
write star_sp_renumbered.raw
.endc
.end
