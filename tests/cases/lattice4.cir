* ----------------------------------------------------------------------------
* lattice4.cir   unequal resistor lattice between two port pairs
* ----------------------------------------------------------------------------
* Straight and crossed paths from the inputs to the outputs, and a shunt
* from each terminal to ground, so that a floating load across the
* outputs sees differential and common-mode signals of different size.
.subckt lattice4 inp inn outp outn
Rpp  inp  outp 30
Rnn  inn  outn 50
Rpn  inp  outn 200
Rnp  inn  outp 300
Rip  inp  0    70
Rin  inn  0    90
Rop  outp 0    100
Ron  outn 0    150
.ends lattice4
