* whippet-rx model bench, mixers driven at lna_out
* The RF enters as a current at lna_out, so the mixers see the LNA's own output
* impedance while the LNA input rests on 50 ohm. The rest is wired as whippet_rx.
.param vdd=1.2 f_rf=2.46e9 f_lo=4.88e9 lo_amp=0.2 drive=50u
.param latch_split=0.2 start=10n stop=60n
.csparam f_rf={f_rf}
.csparam f_lo={f_lo}
.csparam drive={drive}
.csparam start={start}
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

* Wire the blocks as whippet_rx does, with the RF current into lna_out
xlna rf_in lna_out ib_lna lna_low lna_low_b vdd 0 lna
xbias iref en 0 vcm ib_lna lna_low lna_low_b ib_mix ib_div ib_buf vdd 0 bias
idrive 0 lna_out sin(0 {drive} {f_rf})
xcore lo_p lo_n lna_out if_ip if_in if_qp if_qn div_ip div_in div_qp div_qn lo_ip lo_in lo_qp lo_qn
+ en vcm ib_mix ib_div ib_buf vdd 0 rx_core
xwires lna_out vcm ib_lna ib_mix ib_div ib_buf 0 top_wires
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

* Force latch state 1 about the balanced operating point
.param latch_i=0.6 latch_q=0.6
.ic v(div_ip)={latch_i+latch_split/2} v(div_in)={latch_i-latch_split/2}
.ic v(div_qp)={latch_q+latch_split/2} v(div_qn)={latch_q-latch_split/2}

.option klu

* Integrate by the trapezoidal rule at 10 ps in place of the configuration's gear, which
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

* Run from the forced state
save v(lna_out) v(if_ip) v(if_in) v(if_qp) v(if_qn)
* End half a step off the 10 ps grid, as in cmfb_step
let end_time = stop + 5e-12
tran 10p $&end_time

* Write the record for the model bench
let lna_out = v(lna_out)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_mixer.dat lna_out if_i if_q
echo "f_rf $&f_rf" > model_mixer.params
echo "f_lo $&f_lo" >> model_mixer.params
echo "drive $&drive" >> model_mixer.params
echo "start $&start" >> model_mixer.params
echo "stop $&stop" >> model_mixer.params
.endc
.end
