*----------------------------------------------------------------
* orcette_inductor.sp   lumped inductor, Q set at 2.44 GHz
*----------------------------------------------------------------
* The series resistor carries the DC current too, so the DC drop
* of every inductor is I 2 pi 2.44 GHz l / q.
.subckt orcette_inductor p n l=1n q=10
l1 p  m  {l}
r1 m  n  {2*3.14159265*2.44e9*l/q}
.ends orcette_inductor
