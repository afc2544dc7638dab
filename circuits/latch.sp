* Dynamic-load latch

.subckt latch in_p in_n out_p out_n sense hold load vdd vss

* Sense
* L of 0.2 um gives a lower Vgs than 0.13 um in this kit, which keeps the tails out of deep triode at ss_cold
XM1 out_n in_p sense_source vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM2 out_p in_n sense_source vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Hold with the cross-coupled pair
* hold loop gain just above one once the load bias has set the loads' resistance
* A narrower pair leaves the balanced state stable at tt and ff_cold, a wider one loses
* lock at 4.96 GHz at ss_hot.
XM3 out_n out_p hold_source vss sg13_lv_nmos w=5u l=0.2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XM4 out_p out_n hold_source vss sg13_lv_nmos w=5u l=0.2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* Clock the tails
* 40 times the mirror diode; 32 times lost the hold gain of mismatch draws at ff_cold, and
* 48 times lost lock at 5.4 GHz at ss_hot
* Eight fingers of 2.5 um hold that ratio. The model's current density rises with finger
* width, so four fingers would draw 12 % more, although their gate RC (0.5 ps) allows them.
* The sense tail is 22/0.4 um, the current of the 20/0.2 um hold tail with 2.2 times its area,
* because its mismatch set most of the I/Q phase spread at ff_cold: over 8 draws on the schematic
* the phase error sigma fell from 1.5 to 1.0 degree, with no change of the start-up time.
XM5 sense_source sense vss vss sg13_lv_nmos w=22u l=0.4u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u
XM6 hold_source hold vss vss sg13_lv_nmos w=20u l=0.2u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* Clock the loads
* triode while sensing; 14/0.26 um has the W/L of the 7/0.13 um loads with four times the area.
* The replica bias leaves the loads little overdrive at ff, where the smaller loads' threshold
* mismatch moved the switching instants by up to 4.8 degrees of I/Q phase over the draws.
* Four fingers share their drains, which keeps the output junction small: with two fingers the
* extracted chain lost 1 dB of gain at ss_hot.
XM7 out_p load vdd vdd sg13_lv_pmos w=14u l=0.26u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XM8 out_n load vdd vdd sg13_lv_pmos w=14u l=0.26u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u

.ends latch
