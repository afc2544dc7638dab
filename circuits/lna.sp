* Cascode LNA
.subckt lna rf_in out ibias low low_b vdd vss
* low is high in the low-gain mode and low_b its inverse, both from the bias network.
* In low gain M1 carries no current, M2's gate is at vss, and the input power goes through
* a capacitive path from M1's gate into the tank on out, whose resistance Lg transforms to
* about 50 ohm.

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
* 15.0 um, against 15.44 um before the low-gain path, retunes for the switches' capacitance.
XLg gate_in gate coil l=8.56n
XCex gate ex_bottom cap_cmim w=15.0u l=15.0u
XLs source vss coil l=0.665n
* Take Cex out in low gain
* With M1 off, Cex alone would leave the gate 0.1 pF too large for a match through Lg.
* 160 um is about 4 ohm against Cex's 190 ohm. With the low-gain path it costs 0.3 to 0.6 dB
* of LNA gain in high gain, and 40 um cost 0.4 to 1.1 dB more. The resistor holds ex_bottom at DC while the switch is open.
XMex ex_bottom low_b source vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
XRex ex_bottom source vss rhigh w=0.5u l=10u b=0

* Amplify
* 98 um at 4 mA, 41 uA/um, gm near 32 mS
XM1 cascode gate source vss sg13_lv_nmos w=98u l=0.13u ng=49 as=18.92p ad=18.92p ps=118.9u pd=118.9u
* Same width as M1 keeps M1 at 90 mV above saturation at ss_cold
* Its gate is low_b, at vdd in high gain, so that in low gain M2 blocks any current of M1
* on large input swings.
XM2 out low_b cascode vss sg13_lv_nmos w=98u l=0.13u ng=49 as=18.92p ad=18.92p ps=118.9u pd=118.9u
* Ground M2's gate at RF
* 5 pF is 13 ohm at 2.44 GHz, since the bias network's inverter alone is a kilohm.
XCcascode low_b vss cap_cmim w=58u l=58u

* Load the cascode with a tank
XLd vdd out coil l=1.8n
* Tune here: 2.0 pF resonates 1.8 nH at 2.44 GHz with two mixer stand-ins (0.23 pF) on out;
* 36.0 um, against 36.47 um before, allows for the low-gain path on out
XCtank out vdd cap_cmim w=36.0u l=36.0u
* The damping resistor, about 150 ohm, sets the tank Q and with it the LNA gain, which sets the
* input compression point because the mixers' RF pairs compress first. 274 ohm gave 19.4 dB to
* lna_out at tt and compressed at -24.7 dBm on the drawn core; 150 ohm costs about 2.8 dB.
XRdamp out vdd vss rsil w=2u l=42u b=0

* Low-gain path from M1's gate to out
* With M1 off and Cex out, the gate's own capacitance and this path's 0.86 and 0.73 pF in
* series with the tank's 95 ohm give the gate about 36 ohm and -123 ohm, a match through Lg,
* and the tank takes most of the input power: -0.6 to -1.4 dB from the pin to out, for a
* conversion gain near the middle of the 0 to 8 dB window. ss_hot sets the sizes (S11
* -11.7 dB at the band edge), and larger capacitors lower the gain and the match elsewhere.
* A 100 ohm series resistor made the gain about 4 dB lower and the match worse.
* The holding resistors are rhigh, since 28 kohm of rsil loaded the nodes with its
* substrate capacitance and cost about 7 dB of S11 in high gain at ss_hot.
XCgain_in gate gain_in cap_cmim w=24u l=24u
* 20 um, about 25 ohm, is small against the path, and its 20 fF off loads M1's gate little
XMgain gain_in low gain_mid vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XCgain_out gain_mid out cap_cmim w=22u l=22u
* Hold the switch's two sides at vss
XRgain_in gain_in vss vss rhigh w=0.5u l=10u b=0
XRgain_mid gain_mid vss vss rhigh w=0.5u l=10u b=0

.ends lna
