* LO buffer

.subckt lo_buffer in out ibias vdd vss

* Couple and bias the input
* 96 fF in series with about 80 fF of gate puts about 44 fF on the latch output, against 63 fF
* with the 14 um capacitor before, and the latch swing at ss_hot and 4.96 GHz rose from 0.45 to 0.60 V.
* the diode sets the idle current at 25 times the 20 uA
* rx_core ties the four buffers' diodes together, so their threshold error is common to I and Q.
XC1 in gate cap_cmim w=8u l=8u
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
* 5.5 um sets the switch-gate DC low enough to leave the RF pair about 0.19 V at ss_cold. Against
* 3.5 um it gave 1.6 dB more gain at ss_hot and compressed 1 dB later, because the lower switch
* gates leave the RF pair more drain voltage.
* The 3.5 kohm gate resistor and 150 fF make the load inductive near 2.44 GHz and raise the swing; the DC is still one Vgs.
XM3 out load_gate vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u
XR2 out load_gate vss rsil w=0.5u l=250u b=0
XC2 load_gate vss cap_cmim w=10u l=10u

.ends lo_buffer
