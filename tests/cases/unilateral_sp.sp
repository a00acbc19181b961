* ----------------------------------------------------------------------------
* unilateral_sp.sp   one-way two-port with a known S and mu
* ----------------------------------------------------------------------------
.title one-way transconductor two-port

* Port 1 sees r1 alone, port 2 sees r2 alone, and g1 drives port 2 from
* the voltage at port 1:
*   S11 = (r1 - 50)/(r1 + 50) = 1/2      S22 = (r2 - 50)/(r2 + 50) = 1/3
*   S21 = -2 gm r1/(r1 + 50) (r2 || 50) = -5      S12 = 0
* and mu = (1 - |S11|^2)/|S22 - S11 S22 conj(S11)| = 1/|S22| = 3.
V1  p1 0 dc 0 ac 1 portnum 1 z0 50
V2  p2 0 dc 0 ac 1 portnum 2 z0 50
R1  p1 0 150
G1  p2 0 p1 0 0.1
R2  p2 0 100

.control
set num_threads=1
sp lin 3 2.40e9 2.48e9
write unilateral_sp.raw
.endc
.end
