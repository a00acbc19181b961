* overload_devices.sp   a small netlist for the overload post
* The post reads this as the deck that was simulated: one level of
* subcircuits through an include, as in a run folder.
.include overload_cells.spice
.include /nowhere/kit/models.spice
xdut  a  b  c  0  top
xpkg  pin_inp  pin_vss  pin_vdd  pads
.control
xnot_a_device this is a control line
.endc
.end
