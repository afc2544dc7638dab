* whippet-rx model bench, LNA compression
.param vdd=1.2 gain_low=0 f_rf=2.46e9 rf_amp=2m start=15n stop=20n
.csparam f_rf={f_rf}
.csparam rf_amp={rf_amp}
.csparam start={start}
.csparam stop={stop}
.include circuits/whippet_rx.sp
.include benches/if_stage.sp

* Feed supply, enable, gain selection and reference current
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vgain gain_low 0 {gain_low*vdd}
iref vdd iref 20u

* Hold the LO pins through 50 ohm at DC
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* Drive RF through 50 ohm
vrf rf_source 0 sin(0 {rf_amp} {f_rf})
rrf rf_source rf_in 50

xdut rf_in lo_p lo_n if_ip if_in if_qp if_qn iref en gain_low vdd 0 whippet_rx
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

.option klu

* Integrate by the trapezoidal rule at 8 ps in place of the configuration's gear, which
* gives the figures of gear at 2 ps in less CPU time (doc/records/step_check.txt)
.option method=trap

.control
set num_threads=1
save v(rf_in) v(xdut.lna_out)
* End half a step off the 8 ps grid, as in cmfb_step
let end_time = stop + 4e-12
tran 8p $&end_time

* Write the record for the model bench
let pin = v(rf_in)
let lna_out = v(xdut.lna_out)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_lna_tran.dat pin lna_out
echo "f_rf $&f_rf" > model_lna_tran.params
echo "rf_amp $&rf_amp" >> model_lna_tran.params
echo "start $&start" >> model_lna_tran.params
echo "stop $&stop" >> model_lna_tran.params
.endc
.end
