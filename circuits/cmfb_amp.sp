* CMFB amplifier

.subckt cmfb_amp sense ref out bias vdd vss

* Compare sense with reference
* Long channel for a low Vgs, so the tail keeps 0.1 V at ss_cold with vcm at 0.54 V
* One 24 um finger, 85 ohm of gate resistance: its 12 ps with the gate is a pole at 13 GHz,
* and its noise reaches the loads as common mode only.
XMINS mirror sense tail vss sg13_lv_nmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMINR out ref tail vss sg13_lv_nmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* Mirror to the output
* Two 8 um fingers, 33 ohm of gate resistance, a pole near 80 GHz against the mirror's own
* 0.8 GHz. One 16 um finger would raise the mixer's PMOS row above its loads.
XMMD mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMMO out mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* Bias the tail
* 9 um at the current density of the shared RF replica in rx_core, 0.15 mA at tt
* Five fingers hold that current: the model's current density rises with finger width, and
* three fingers would draw 8 % more.
XMTAIL tail bias vss vss sg13_lv_nmos w=9u l=0.26u ng=5 as=1.98p ad=1.98p ps=13u pd=13u

.ends cmfb_amp
