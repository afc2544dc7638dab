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

* Delay enable for the start-up kick
* 20 kohm and 0.4 pF, about 8 ns
XRslow en en_slow vss rsil w=0.5u l=1428u b=0
XCslow en_slow vss cap_cmim w=16.33u l=16.33u
XMslow_p en_slow_b en_slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMslow_n en_slow_b en_slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Clear the delay while disabled
* Through the 20 kohm alone a 10 ns disable left en_slow part charged, and the next kick was short
XMslow_clear en_slow en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Kick both gate lines after enable
* The 20 uA reference alone needs about 100 ns to charge the 6 pF NMOS gate line, and
* the divider stalls on a low tail bias meanwhile. Each kick pair conducts only while en
* is high and en_slow still low, and the diodes absorb the excess. The PMOS line kick is
* weak, because a deeper overshoot there floods every block for 40 ns. The NMOS line kick
* is 2 um, because a 4 um kick overshot the line at ff and the divider then waited on its
* balanced state for up to 98 ns.
XMkick_n1 kick_n en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkick_n2 iref en_slow kick_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkick_p1 kick_p en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkick_p2 pbias en_slow_b kick_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Take the reference current
* Every NMOS mirror is a self-cascode pair with one gate line: the long bottom device sits
* in triode and the short top device, 16 times its W/L, holds it there. The lv NMOS has so
* much DIBL that plain L = 1u mirrors, whose drains sit up to 0.4 V above their diode,
* deliver up to 17 % too much current at ff_cold.
XMref_bottom ref_mid iref vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMref_top iref iref ref_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* Hold the NMOS gate line at vss while disabled, the reference current flows here
XMoff_n iref en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sink to the LO buffers
* Four sinks on the one line that the four buffers share, 80 uA
* The buffer's PMOS diode leaves about 0.25 V here at ss_cold, and the pair holds
* its current within 5 % down to 0.2 V
XMbuf_ip_bottom buf_ip_mid iref vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMbuf_ip_top ib_buf iref buf_ip_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMbuf_in_bottom buf_in_mid iref vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMbuf_in_top ib_buf iref buf_in_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMbuf_qp_bottom buf_qp_mid iref vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMbuf_qp_top ib_buf iref buf_qp_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMbuf_qn_bottom buf_qn_mid iref vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMbuf_qn_top ib_buf iref buf_qn_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* Feed the PMOS diode
XMfeed_bottom feed_mid iref vss vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMfeed_top pbias iref feed_mid vss sg13_lv_nmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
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
