* Lumped coil, Q of 10
* The kit has no inductor model for ngspice, so this is the only ideal L and R in the IP.
.subckt coil a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265358979*2.44e9*l/10}
.ends coil
