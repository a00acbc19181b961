*----------------------------------------------------------------
* ports.sp   four 50 ohm ports around the LNA
*----------------------------------------------------------------
* The input ports sit on the board, ahead of the bonds and pads. The
* outputs stay on the die, at the mixer, near VDD, so their ports see them
* through DC blocks. The inputs carry no DC behind the on-chip MIMs.
* The output ports return to the board's ground, or with outref = 1 to
* the die's vss, which is the mixer's ground. The link not chosen is left
* at 1 Tohm, since ngspice's .if breaks the kit's parameters.
.param outref = 0
rboard  ref  0        {outref == 1 ? 1e12 : 1e-3}
rdie    ref  pin_vss  {outref == 1 ? 1e-3 : 1e12}
vp1   inp   0    dc 0 ac 1 portnum 1 z0 50
vp2   inn   0    dc 0 ac 0 portnum 2 z0 50
vp3   p3    ref  dc 0 ac 0 portnum 3 z0 50
vp4   p4    ref  dc 0 ac 0 portnum 4 z0 50
cblk3 p3    outp  1u
cblk4 p4    outn  1u

* Package and device under test
.include package.sp
.include ../circuit/orcette.sp
.include ../circuit/orcette_core.sp
xpkg  inp inn vdd 0  pin_inp pin_inn pin_vdd pin_vss pin_vss3  orcette_package
xdut  pin_inp pin_inn outp outn pin_vdd pin_vss pin_vss3 iref trim4 trim3 trim2 trim1 trim0 en az swap latch q  orcette
