* whippet-rx core bench
.param vdd=1.2 f_lo=4.88e9 lo_amp=0.2
.param state=1 latch_split=0.2 start=4n stop=12n swing_window=4n
.csparam state={state}
.csparam start={start}
.csparam stop={stop}
.csparam swing_window={swing_window}
.include benches/if_stage.sp
.include circuits/coil.sp

* Feed supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}

* Feed the bias lines at their nominal currents
* ib_mix and ib_div are sourced from vdd, the buffer line is sunk to vss
imix vdd ib_mix 40u
idiv vdd ib_div 20u
ibuf ib_buf 0 80u
vcm_source vcm 0 {vdd/2}

* Hold lna_out as the LNA tank does
* 1.8 nH with a Q of 10, 2.0 pF and the 150 ohm damping rsil, all to vdd
xtank_coil vdd lna_out coil l=1.8n
xtank_cap lna_out vdd cap_cmim w=36.47u l=36.47u
xtank_damp lna_out vdd 0 rsil w=2u l=42u b=0

* Drive the LO differentially through 50 ohm each
vlo_p lo_source_p 0 sin(0 {lo_amp} {f_lo} 0 0 0)
vlo_n lo_source_n 0 sin(0 {lo_amp} {f_lo} 0 0 180)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

xcore lo_p lo_n lna_out if_ip if_in if_qp if_qn div_ip div_in div_qp div_qn lo_ip lo_in lo_qp lo_qn
+ en vcm ib_mix ib_div ib_buf vdd 0 rx_core
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

* Force a latch state about the balanced operating point
.param latch_i=0.6 latch_q=0.6
.ic v(div_ip)={latch_i+latch_split/2} v(div_in)={latch_i-latch_split/2}
.ic v(div_qp)={latch_q+latch_split/2} v(div_qn)={latch_q-latch_split/2}

* KLU halves the run time on the extracted core; the noise bench keeps the default solver
.option klu

* Integrate by the trapezoidal rule at 8 ps in place of the configuration's gear, which
* gives the figures of gear at 2 ps in less CPU time (doc/records/step_check.txt)
.option method=trap

.control
set num_threads=1

* Find the balanced latch levels
op
let balanced_i = (v(div_ip) + v(div_in)) / 2
let balanced_q = (v(div_qp) + v(div_qn)) / 2
alterparam latch_i = $&balanced_i
alterparam latch_q = $&balanced_q
reset

* Run from the forced state
save v(lo_p) v(lo_n) v(div_ip) v(div_in) v(div_qp) v(div_qn)
* End half a step off the 8 ps grid, as in cmfb_step
let end_time = stop + 4e-12
tran 8p $&end_time

* Write the record for the post script
let clock = v(lo_p) - v(lo_n)
let latch_i = v(div_ip) - v(div_in)
let latch_q = v(div_qp) - v(div_qn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata core.dat clock latch_i latch_q
echo "start $&start" > core.params
echo "stop $&stop" >> core.params
echo "state $&state" >> core.params
echo "swing_window $&swing_window" >> core.params
.endc
.end
