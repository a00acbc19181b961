* ----------------------------------------------------------------------------
* rc4.cir   star4 with a capacitor across its ground leg
* ----------------------------------------------------------------------------
* As star4, with rg shunted by 1 pF, so Z = diag(R) + zg 11^T where zg is
* rg in parallel with the capacitor, and S changes with frequency.
.subckt rc4 inp inn outp outn
Rinp  inp  x 10
Rinn  inn  x 30
Routp outp x 20
Routn outn x 60
Rg    x    0 40
Cg    x    0 1p
.ends rc4
