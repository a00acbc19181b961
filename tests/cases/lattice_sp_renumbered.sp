* ----------------------------------------------------------------------------
* lattice_sp_renumbered.sp   S-parameters of lattice4, ports renumbered
* ----------------------------------------------------------------------------
.title lattice4 with in+ 3, in- 1, out+ 4, out- 2
.include lattice4.cir

Vinp  inp  0 dc 0 ac 1 portnum 3 z0 50
Vinn  inn  0 dc 0 ac 1 portnum 1 z0 50
Voutp outp 0 dc 0 ac 1 portnum 4 z0 50
Voutn outn 0 dc 0 ac 1 portnum 2 z0 50
X1 inp inn outp outn lattice4

.control
set num_threads=1
sp lin 3 2.40e9 2.48e9
write lattice_sp_renumbered.raw
.endc
.end
