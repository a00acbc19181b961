* ----------------------------------------------------------------------------
* star4.cir   four resistors to one node, one to ground
* ----------------------------------------------------------------------------
* Each terminal reaches node x through its own resistor, and x reaches
* ground through rg, so Z = diag(R) + rg 11^T in closed form. The
* resistors differ so that a swapped port or pair changes every figure.
.subckt star4 inp inn outp outn
Rinp  inp  x 10
Rinn  inn  x 30
Routp outp x 20
Routn outn x 60
Rg    x    0 40
.ends star4
