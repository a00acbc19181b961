*----------------------------------------------------------------
* package.sp   bond wires, input pads and ESD of the packaged part
*----------------------------------------------------------------
* Board nets on the left of orcette_package, die pins on the right.
* Bond inductance; the stability row also runs at half and twice
.param lbond = 1n

*----------------------------------------------------------------
* One bond wire
*----------------------------------------------------------------
.subckt orcette_bond board die
l1  board  mid  {lbond}
r1  mid    die  0.1
.ends orcette_bond

*----------------------------------------------------------------
* Input pad with its ESD diodes
*----------------------------------------------------------------
* Each diode is four n+ or p+ stripes of 8 x 1 um. 1 kV HBM peaks at
* 0.67 A through 1.5 kohm, so 72 um of junction edge carries under
* 10 mA/um in forward conduction to either rail.
.subckt orcette_pad pin vdd vss
cpad  pin  vss  50f                                                $ pad metal to substrate
xdn   vss  pin  sky130_fd_pr__diode_pw2nd_05v5 area=32 perim=72    $ to ground, 1 kV HBM
xdp   pin  vdd  sky130_fd_pr__diode_pd2nw_05v5 area=32 perim=72    $ to supply, 1 kV HBM
.ends orcette_pad

*----------------------------------------------------------------
* Package
*----------------------------------------------------------------
* vss carries stages 1 and 2, the bias and both bypass banks, vss3 the
* stage-3 tail group. Both are bonded to the board ground.
.subckt orcette_package inp inn vdd gnd  pin_inp pin_inn pin_vdd pin_vss pin_vss3
* Inputs, one bond each
xbinp    inp  pin_inp   orcette_bond
xbinn    inn  pin_inn   orcette_bond
xpadp    pin_inp  pin_vdd  pin_vss  orcette_pad
xpadn    pin_inn  pin_vdd  pin_vss  orcette_pad
* Supply, four bonds
xbvdd1   vdd  pin_vdd   orcette_bond
xbvdd2   vdd  pin_vdd   orcette_bond
xbvdd3   vdd  pin_vdd   orcette_bond
xbvdd4   vdd  pin_vdd   orcette_bond
* Ground of stages 1 and 2, bias and bypass, four bonds
xbvss1   gnd  pin_vss   orcette_bond
xbvss2   gnd  pin_vss   orcette_bond
xbvss3   gnd  pin_vss   orcette_bond
xbvss4   gnd  pin_vss   orcette_bond
* Ground of the stage-3 tail, four bonds
xbvss31  gnd  pin_vss3  orcette_bond
xbvss32  gnd  pin_vss3  orcette_bond
xbvss33  gnd  pin_vss3  orcette_bond
xbvss34  gnd  pin_vss3  orcette_bond
.ends orcette_package
