* whippet-rx divider bench
.param vdd=1.2 f_lo=4.88e9 lo_amp=0.2
.param state=1 latch_split=0.2 start=4n stop=12n swing_window=4n
.csparam state={state}
.csparam start={start}
.csparam stop={stop}
.csparam swing_window={swing_window}
.include circuits/whippet_rx.sp
.include benches/if_stage.sp

* Feed supply, enable and reference current
vsupply vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 20u

* Terminate the RF input
rrf rf_in 0 50

* Drive the LO differentially through 50 ohm each
vlo_p lo_source_p 0 sin(0 {lo_amp} {f_lo} 0 0 0)
vlo_n lo_source_n 0 sin(0 {lo_amp} {f_lo} 0 0 180)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

xdut rf_in lo_p lo_n if_ip if_in if_qp if_qn iref en 0 vdd 0 whippet_rx
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

* Wire load stand-in on the four latch outputs, for the swing budget
* The kit scales cparasitic by its capacitor corner, 0.9 at bcs and 1.1 at wcs.
.param latch_load=0
.if (latch_load > 0)
xload_ip xdut.div_ip 0 cparasitic c={latch_load}
xload_in xdut.div_in 0 cparasitic c={latch_load}
xload_qp xdut.div_qp 0 cparasitic c={latch_load}
xload_qn xdut.div_qn 0 cparasitic c={latch_load}
.endif

* Force a latch state about the balanced operating point
.param latch_i=0.6 latch_q=0.6 sign_i=1 sign_q=1
.ic v(xdut.div_ip)={latch_i+sign_i*latch_split/2} v(xdut.div_in)={latch_i-sign_i*latch_split/2}
.ic v(xdut.div_qp)={latch_q+sign_q*latch_split/2} v(xdut.div_qn)={latch_q-sign_q*latch_split/2}

* KLU halves the run time on the extracted core with the same figures
.option klu

* Integrate by the trapezoidal rule at 10 ps in place of the configuration's gear, which
* gives the figures of gear at 2 ps in less CPU time (doc/records/step_check.txt)
.option method=trap

.control
set num_threads=1

* Find the balanced latch levels
op
let balanced_i = (v(xdut.div_ip) + v(xdut.div_in)) / 2
let balanced_q = (v(xdut.div_qp) + v(xdut.div_qn)) / 2
alterparam latch_i = $&balanced_i
alterparam latch_q = $&balanced_q
reset

* Run from the forced state
save v(lo_p) v(lo_n) v(xdut.div_ip) v(xdut.div_in) v(xdut.div_qp) v(xdut.div_qn)
* End half a step off the 10 ps grid, as in cmfb_step
let end_time = stop + 5e-12
tran 10p $&end_time

* Write the record for the post script
let clock = v(lo_p) - v(lo_n)
let latch_i = v(xdut.div_ip) - v(xdut.div_in)
let latch_q = v(xdut.div_qp) - v(xdut.div_qn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata divider.dat clock latch_i latch_q
echo "start $&start" > divider.params
echo "stop $&stop" >> divider.params
echo "state $&state" >> divider.params
echo "swing_window $&swing_window" >> divider.params
.endc
.end
