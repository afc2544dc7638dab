* Gilbert mixer with CMFB

.subckt mixer rf lo_p lo_n out_p out_n vcm rf_bias vdd vss

* Bias the RF gates and ground one side
* rf_bias comes from one replica in rx_core shared by both mixers, so that its
* threshold error moves the I and Q gains together
XRREF rf_bias gate_ref vss rsil w=0.5u l=20u b=0
* 0.6 pF to vss, 110 ohm at 2.44 GHz
XCAC gate_ref vss cap_cmim w=20u l=20u
* 2.8 kohm feed, the main loss term of the RF input (about 3.2 kohm in parallel at 2.44 GHz)
XRRF gate_ref gate_rf vss rsil w=0.5u l=200u b=0
* 0.6 pF coupling, about 1 dB of divider loss against the RF gate
XCIN rf gate_rf cap_cmim w=20u l=20u

* Drive one side of the RF pair
* 28 um at L = 0.26 um per side carries 0.5 mA, four instances for matching
* 1 um fingers, the replica's width: the model's current density rises with finger width
* (3.5 um fingers take 19 % more current at tt), though the gate resistance would allow them.
XMRFP1 drain_p gate_rf vss vss sg13_lv_nmos w=7u l=0.26u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u
XMRFP2 drain_p gate_rf vss vss sg13_lv_nmos w=7u l=0.26u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u
XMRFP3 drain_p gate_rf vss vss sg13_lv_nmos w=7u l=0.26u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u
XMRFP4 drain_p gate_rf vss vss sg13_lv_nmos w=7u l=0.26u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u

* Hold the other side at AC ground
XMRFN1 drain_n gate_ref vss vss sg13_lv_nmos w=7u l=0.26u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u
XMRFN2 drain_n gate_ref vss vss sg13_lv_nmos w=7u l=0.26u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u
XMRFN3 drain_n gate_ref vss vss sg13_lv_nmos w=7u l=0.26u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u
XMRFN4 drain_n gate_ref vss vss sg13_lv_nmos w=7u l=0.26u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u

* Switch with the LO
* 48 um switches keep the RF drain up at the LO crossing, sigma Vt 1.6 mV
XMSW1 out_n lo_p drain_p vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XMSW2 out_p lo_n drain_p vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XMSW3 out_p lo_p drain_n vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XMSW4 out_n lo_n drain_n vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u

* Load with PMOS
* 0.5 mA each, L = 0.3 um for output resistance well above the sense pair
* Six 10 um fingers, each contacted at one end, give 19 ohm of gate resistance. Its noise,
* 4kT x 0.25 mS at the output, is 7 % of the load's own channel noise (4kT x 3.7 mS), and
* the gate RC of 2 ps is nothing at IF.
XMLDP out_p load_gate vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMLDN out_n load_gate vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* Sense the common mode
* 1.6 kohm each side also sets the differential load and so the conversion gain
XRSP out_p cm_sense vss rsil w=0.5u l=115u b=0
XRSN cm_sense out_n vss rsil w=0.5u l=115u b=0
* 0.2 pF across each sense resistor cancels the pole of the CMFB input gate
XCFP out_p cm_sense cap_cmim w=12u l=12u
XCFN out_n cm_sense cap_cmim w=12u l=12u

* Feed back the common mode, compensated
XCMFB cm_sense vcm load_gate rf_bias vdd vss cmfb_amp
* 0.6 pF Miller caps around the loads, about 65 degrees of margin at every corner
XCCP load_gate out_p cap_cmim w=20u l=20u
XCCN load_gate out_n cap_cmim w=20u l=20u

.ends mixer
