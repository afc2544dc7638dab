* Divide-by-two

.subckt divider clk_p clk_n ip in qp qn en ibias vdd vss

* Mirror the tail current
* same L as the hold tails, which it biases through the clock bias resistors; the longer sense tails draw the same current
XM1 ibias ibias vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Couple the clock in
* 384 fF against about 80 fF of gate load on each node
XC1 clk_p tail_p cap_cmim w=16u l=16u
XC2 clk_n tail_n cap_cmim w=16u l=16u
XC3 clk_p load_p cap_cmim w=16u l=16u
XC4 clk_n load_n cap_cmim w=16u l=16u

* Bias the clocked gates
XR1 tail_p ibias vss rsil w=0.5u l=72u b=0
XR2 tail_n ibias vss rsil w=0.5u l=72u b=0
XR3 load_p load_bias vss rsil w=0.5u l=72u b=0
XR4 load_n load_bias vss rsil w=0.5u l=72u b=0

* Bias the load gates from a replica
* The replica load carries twice the mirror current and the follower holds its gate at its
* drain less one NMOS Vgs, so the loads' triode resistance tracks process, supply and
* temperature. At ss the loop runs out of headroom and the follower sink holds the gates at
* vss, which keeps the full load strength where speed is least. Gates at vss at every corner
* let the hold gain fall below one at ff_hot.
* the loads' length, so the bias tracks them; current density sets it, highest at ff and near vss at ss
XM16 replica load_bias vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* two copies of the tail mirror, 40 uA
XM17 replica ibias vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM18 replica ibias vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* follower, small so its Vgs sits near threshold
XM19 vdd replica load_bias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* follower sink, one copy of the tail mirror
XM20 load_bias ibias vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* filter the clock's common mode
XC6 load_bias vss cap_cmim w=10u l=10u

* Turn the loads off while disabled, so a disabled divider draws no current
XM21 load_bias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Pull the load gates to vss during the preset, because the follower sink alone needs tens of ns
XM22 load_bias en pull_down vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM23 pull_down preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Loop master and slave
Xmaster qn qp ip in tail_p tail_n load_n vdd vss latch
Xslave ip in qp qn tail_n tail_p load_p vdd vss latch

* Invert enable
XM4 enable_bar en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5 enable_bar en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Detect the tail bias
* preset stays high until the tail bias line is nearly settled, then falls slowly on XC5.
* Releasing the preset on en alone let the split decay before the tails had current.
XM10 preset ibias vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM11 preset ibias vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC5 preset vss cap_cmim w=8u l=8u

* Reset the detector while disabled
* A short disable left the tail line partly charged, since only the mirror diode drains it,
* so the detector and the kick restarted late. These switches clear it while en is low.
XM24 ibias enable_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM25 preset en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Kick the tail line at start-up
* the 20 uA alone needs about 25 ns to charge the clock coupling caps, so a kick helps until the detector trips
XM12 ready_bar preset vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM13 ready_bar preset vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM14 kick enable_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 ibias ready_bar kick vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Preset the master, with matched dummies
XM6 in preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7 ip vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 ip en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 in vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Load the slave outputs as the preset loads the master's
* Without them only the master outputs carry the preset junctions, an I/Q asymmetry of the divider itself.
XM26 qp vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM27 qn vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM28 qp vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM29 qn vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends divider
