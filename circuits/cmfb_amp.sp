* CMFB amplifier

.subckt cmfb_amp sense ref out bias vdd vss

* Compare sense with reference
* Long channel for a low Vgs, so the tail keeps 0.1 V at ss_cold with vcm at 0.54 V
XMINS mirror sense tail vss sg13_lv_nmos w=24u l=1u ng=3 as=5.87p ad=5.87p ps=33.47u pd=33.47u
XMINR out ref tail vss sg13_lv_nmos w=24u l=1u ng=3 as=5.87p ad=5.87p ps=33.47u pd=33.47u

* Mirror to the output
XMMD mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMMO out mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* Bias the tail
* 9 um at the current density of the shared RF replica in rx_core, 0.15 mA at tt
XMTAIL tail bias vss vss sg13_lv_nmos w=9u l=0.26u ng=5 as=1.98p ad=1.98p ps=13u pd=13u

.ends cmfb_amp
