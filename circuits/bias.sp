* Bias network with enable
.subckt bias iref en gain_low vcm ib_lna lna_low lna_low_b ib_mix ib_div ib_buf vdd vss

* Invert enable
XMinv_p en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMinv_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Select the LNA's gain
* lna_low = gain_low and en, so en low overrides gain_low, and lna_low_b is its inverse.
* A NAND of gain_low and en gives lna_low_b, and an inverter lna_low.
XMgain_nand_p1 lna_low_b gain_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgain_nand_p2 lna_low_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgain_nand_n1 lna_low_b gain_low gain_nand_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgain_nand_n2 gain_nand_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgain_inv_p lna_low lna_low_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgain_inv_n lna_low lna_low_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Delay enable for the PMOS line kick
* A PMOS charges the delay, so the kick runs longest where the devices are slow. With a 20 kohm
* rsil, and the NMOS line already settled, the divider's feed reached only 13 uA 15 ns after en
* at ss_hot_bcs, and at ff_hot_wcs the kick pulled the PMOS line 0.25 V past its level and the
* divider waited balanced for 10 ns.
XMslow_charge en_slow vss en vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCslow en_slow vss cap_cmim w=16.33u l=16.33u
XMslow_p en_slow_b en_slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMslow_n en_slow_b en_slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Clear the delay while disabled
* A 10 ns disable left en_slow part charged, and the next kick was short
XMslow_clear en_slow en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Delay enable for the NMOS line drive
* 90 kohm and 0.4 pF, the drive runs about 25 ns at bcs passives and 33 ns at wcs
XRdrive en drive_slow vss rppd w=0.5u l=173u b=0
XCdrive drive_slow vss cap_cmim w=16.33u l=16.33u
XMdrive_clear drive_slow en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Two inverters, so the drive keeps its full strength until it stops
* With the tail switch on the RC node itself the drive faded from the start, and the line was
* still 43 mV low 15 ns after en at ss_hot_bcs.
XMdrive_inv1_p drive_slow_b drive_slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdrive_inv1_n drive_slow_b drive_slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdrive_inv2_p drive_late drive_slow_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdrive_inv2_n drive_late drive_slow_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Kick the PMOS gate line after enable
* It conducts while en is high and en_slow still low, and the diode absorbs the excess. It is
* weak, because a deeper overshoot there floods every block for 40 ns.
XMkick_p1 kick_p en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkick_p2 pbias en_slow_b kick_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Drive the NMOS gate line after enable
* The 20 uA reference alone needs about 100 ns to charge the NMOS gate line. The timed kick
* before this amplifier overshot the line by 0.14 V at ff_hot_wcs and left it 0.15 V short at
* ss_hot_bcs, where the divider then divided by four. The pair compares the reference drain with
* the line, whose charging current crosses XRsense, so it drives the line until the reference
* carries iref at every corner, and pulls it back from an overshoot.
* tail, on only while en is high and drive_late low
XMdrive_enable drive_supply en_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMdrive_window drive_tail drive_late drive_supply vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* wide pair, for a low source voltage with the line at 0.4 V at ss_cold
XMdrive_sense drive_diode iref drive_tail vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMdrive_line ref_gate ref_gate drive_tail vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* wide and 0.5 um long, so the diode sits near the line and the pair's drains nearly match
XMdrive_diode drive_diode drive_diode diode_source vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMdrive_sink ref_gate drive_diode sink_source vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* Open the mirror one inverter ahead of the tail
* Left connected, its discharging gate held the line about 8 mV low 20 ns after the drive
* stopped at ff_hot_wcs, against 4 mV with these switches.
XMdrive_diode_switch diode_source drive_slow_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMdrive_sink_switch sink_source drive_slow_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* Take the reference current
* Every NMOS mirror is a self-cascode pair with one gate line: the long bottom device sits
* in triode and the short top device, 16 times its W/L, holds it there. The lv NMOS has so
* much DIBL that plain L = 1u mirrors, whose drains sit up to 0.4 V above their diode,
* deliver up to 17 % too much current at ff_cold.
* The pin feeds the reference drain, and XRsense closes the diode onto the gate line. It carries
* only the line's charging current, none once the line has settled. 3 kohm sets the drive's gain,
* and 4 kohm with 8 um tail switches overshot the line by about 0.1 V at ff_hot_wcs.
XRsense iref ref_gate vss rsil w=0.5u l=214u b=0
XMref_bottom ref_mid ref_gate vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMref_top iref ref_gate ref_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* Hold the NMOS gate line at vss while disabled, the reference current flows here
XMoff_n ref_gate en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sink to the LO buffers
* Four sinks on the one line that the four buffers share, 80 uA
* The buffer's PMOS diode leaves about 0.25 V here at ss_cold, and the pair holds
* its current within 5 % down to 0.2 V
XMbuf_ip_bottom buf_ip_mid ref_gate vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMbuf_ip_top ib_buf ref_gate buf_ip_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMbuf_in_bottom buf_in_mid ref_gate vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMbuf_in_top ib_buf ref_gate buf_in_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMbuf_qp_bottom buf_qp_mid ref_gate vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMbuf_qp_top ib_buf ref_gate buf_qp_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMbuf_qn_bottom buf_qn_mid ref_gate vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMbuf_qn_top ib_buf ref_gate buf_qn_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* Feed the PMOS diode
XMfeed_bottom feed_mid ref_gate vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMfeed_top pbias ref_gate feed_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* W/L of 10 keeps the overdrive near 0.15 V, so the outputs stay saturated with 0.3 V at ss_cold
XMdiode_p pbias pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* Hold the PMOS gate line at vdd while disabled
XMoff_p pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Source to the LNA, mixers and divider
* In low gain the LNA's current is cut and its replica line held at vss, which turns M1 off.
XMlna ib_lna_source pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMlna_switch ib_lna lna_low ib_lna_source vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlna_off ib_lna lna_low vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Two outputs, 40 uA, feed the replica that both mixers share
XMmix_1 ib_mix pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMmix_2 ib_mix pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMdiv ib_div pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Divide the supply for the mixer common mode
* A switch at each end, both wide, so their on-resistances nearly cancel: one 2u switch
* at the top alone put vcm 12 mV low at ss_cold.
XMvcm_top vcm_top en_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRvcm_top vcm_top vcm vss rsil w=0.5u l=2229u b=0
XRvcm_bottom vcm vcm_bottom vss rsil w=0.5u l=2229u b=0
XMvcm_bottom vcm_bottom en vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Clear vcm to vss while disabled, so it never floats between the open switches
XMvcm_clear vcm en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 pF with the 15 kohm divider is an 8 ns time constant, short against a power-up run
XCvcm vcm vss cap_cmim w=18.26u l=18.26u

.ends bias
