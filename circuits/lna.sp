* Cascode LNA
.subckt lna rf_in out ibias vdd vss

* Block DC at the pin
* 8 pF is -j8 ohm at 2.44 GHz, absorbed in Lg
XCblock rf_in gate_in cap_cmim w=72.98u l=72.98u

* Replicate M1 at 20 uA
* 1:181 by width, but the narrow replica finger is weaker, so M1 takes 4.0 mA at tt
* The 20 uA replica charges the gate network (about 12 pF) alone, so the LNA settles
* about 1 us after en rises.
XMreplica ibias ibias vss vss sg13_lv_nmos w=0.54u l=0.13u ng=1 as=0.1836p ad=0.1836p ps=1.76u pd=1.76u

* Filter the replica voltage
* 5 kohm and 4 pF, corner near 8 MHz
XRfilter ibias bias_filtered vss rsil w=0.5u l=370.4u b=0
XCfilter bias_filtered vss cap_cmim w=51.59u l=51.59u

* Feed the gate bias on the pin side of Lg
* 5 kohm across the 50 ohm source costs about 0.1 dB of noise figure
XRbias bias_filtered gate_in vss rsil w=0.5u l=370.4u b=0

* Match the input
* Cex brings the gate capacitance to about 0.55 pF, so Lg stays under 9 nH
XLg gate_in gate coil l=8.56n
XCex gate source cap_cmim w=15.44u l=15.44u
XLs source vss coil l=0.665n

* Amplify
* 98 um at 4 mA, 41 uA/um, gm near 32 mS
XM1 cascode gate source vss sg13_lv_nmos w=98u l=0.13u ng=49 as=18.92p ad=18.92p ps=118.9u pd=118.9u
* Same width as M1 keeps M1 at 90 mV above saturation at ss_cold
XM2 out vdd cascode vss sg13_lv_nmos w=98u l=0.13u ng=49 as=18.92p ad=18.92p ps=118.9u pd=118.9u

* Load the cascode with a tank
XLd vdd out coil l=1.8n
* Tune here: 2.0 pF resonates 1.8 nH at 2.44 GHz with two mixer stand-ins (0.23 pF) on out
XCtank out vdd cap_cmim w=36.47u l=36.47u
* The damping resistor, about 150 ohm, sets the tank Q and with it the LNA gain, which sets the
* input compression point because the mixers' RF pairs compress first. 274 ohm gave 19.4 dB to
* lna_out at tt and compressed at -24.7 dBm on the drawn core; 150 ohm costs about 2.8 dB.
XRdamp out vdd vss rsil w=2u l=42u b=0

.ends lna
