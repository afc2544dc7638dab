* whippet-rx CMFB step bench
* The bench wires lna, bias and rx_core itself so that a series source can step the
* common-mode reference at rx_core's port. Wire loads are whippet_rx's own.
.param vdd=1.2 f_lo=4.88e9 lo_amp=0.2 state=1 latch_split=0.2
.param step_time=10n step_size=10m stop=40n
.csparam step_time={step_time}
.csparam f_lo={f_lo}
.csparam stop={stop}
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

* Wire the blocks as whippet_rx does, with the step source in the vcm line
xlna rf_in lna_out ib_lna lna_low lna_low_b vdd 0 lna
xbias iref en 0 vcm_bias ib_lna lna_low lna_low_b ib_mix ib_div ib_buf vdd 0 bias
vstep vcm vcm_bias pwl(0 0 {step_time} 0 {step_time+50p} {step_size})
xcore lo_p lo_n lna_out if_ip if_in if_qp if_qn div_ip div_in div_qp div_qn lo_ip lo_in lo_qp lo_qn
+ en vcm ib_mix ib_div ib_buf vdd 0 rx_core
xwires lna_out vcm ib_lna ib_mix ib_div ib_buf 0 top_wires
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

* Force a latch state about the balanced operating point
.param latch_i=0.6 latch_q=0.6
.ic v(div_ip)={latch_i+latch_split/2} v(div_in)={latch_i-latch_split/2}
.ic v(div_qp)={latch_q+latch_split/2} v(div_qn)={latch_q-latch_split/2}

* KLU halves the run time on the extracted core; the noise bench keeps the default solver
.option klu

* Integrate by the trapezoidal rule at 12 ps in place of the configuration's gear, which
* gives the figures of gear at 4 ps in less CPU time (doc/records/step_check.txt)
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

* Step the reference
* End the run half a step off the 12 ps grid. The summed steps drift about 1e-21 s below the
* grid, so an end time on it can leave a last step of that size, which does not converge.
save v(if_ip) v(if_in) v(if_qp) v(if_qn)
let end_time = stop + 6e-12
tran 12p $&end_time

* Write the record for the post script
let cm_i = (v(if_ip) + v(if_in)) / 2
let cm_q = (v(if_qp) + v(if_qn)) / 2
let average_span = 2 / f_lo
let settle_span = 5e-9
let least_change = 2e-3
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata cmfb_step.dat cm_i cm_q
echo "step_time $&step_time" > cmfb_step.params
echo "settle_span $&settle_span" >> cmfb_step.params
echo "average_span $&average_span" >> cmfb_step.params
echo "least_change $&least_change" >> cmfb_step.params
.endc
.end
