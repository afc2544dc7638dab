* LO buffer

.subckt lo_buffer in out ibias vdd vss

* Couple and bias the input
* the diode sets the idle current at 25 times the 20 uA
* rx_core ties the four buffers' diodes together, so their threshold error is common to I and Q.
XC1 in gate cap_cmim w=14u l=14u
XR1 gate ibias vss rsil w=0.5u l=143u b=0
XM1 ibias ibias vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* Amplify
* 30 um as twelve repeated 2.5 um devices, because at L = 0.13 um a 2 nm length error moves
* the current by 2.3 %, and the peaked load turns that into LO phase. Each instance draws its own length.
XMAMP1 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP2 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP3 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP4 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP5 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP6 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP7 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP8 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP9 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP10 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP11 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMAMP12 out gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Load with a diode behind a gate resistor
* 3.5 um puts the switch-gate DC near 0.82 V at ss_cold, so the RF pair keeps 0.1 V.
* The 3.5 kohm gate resistor and 150 fF make the load inductive near 2.44 GHz and raise the swing; the DC is still one Vgs.
XM3 out load_gate vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XR2 out load_gate vss rsil w=0.5u l=250u b=0
XC2 load_gate vss cap_cmim w=10u l=10u

.ends lo_buffer
