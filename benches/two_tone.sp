* whippet-rx two-tone bench
.param vdd=1.2 gain_low=0 f_one=2.46e9 f_two=2.465e9 f_lo=4.88e9 rf_amp=2m lo_amp=0.2
.param tone_two=1 state=1 latch_split=0.2 start=50n stop=250n
.csparam f_one={f_one}
.csparam f_two={f_two}
.csparam f_lo={f_lo}
.csparam rf_amp={rf_amp}
.csparam gain_low={gain_low}
.csparam tone_two={tone_two}
.csparam state={state}
.csparam start={start}
.csparam stop={stop}
.include circuits/whippet_rx.sp
.include benches/if_stage.sp

* Feed supply, enable, gain selection and reference current
vsupply vdd 0 {vdd}
ven en 0 {vdd}
* Select the gain, 1 for low gain
vgain gain_low 0 {gain_low*vdd}
iref vdd iref 20u

* Drive two RF tones in series through one 50 ohm
* tone_two=0 leaves the first tone alone, for the numerical floor at the product frequencies.
vrf_one rf_mid 0 sin(0 {rf_amp} {f_one})
vrf_two rf_source rf_mid sin(0 {rf_amp*tone_two} {f_two})
rrf rf_source rf_in 50

* Drive the LO differentially through 50 ohm each
vlo_p lo_source_p 0 sin(0 {lo_amp} {f_lo} 0 0 0)
vlo_n lo_source_n 0 sin(0 {lo_amp} {f_lo} 0 0 180)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

xdut rf_in lo_p lo_n if_ip if_in if_qp if_qn iref en gain_low vdd 0 whippet_rx
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

* Force a latch state about the balanced operating point
.param latch_i=0.6 latch_q=0.6 sign_i=1 sign_q=1
.ic v(xdut.div_ip)={latch_i+sign_i*latch_split/2} v(xdut.div_in)={latch_i-sign_i*latch_split/2}
.ic v(xdut.div_qp)={latch_q+sign_q*latch_split/2} v(xdut.div_qn)={latch_q-sign_q*latch_split/2}

* KLU halves the run time on the extracted core
.option klu

* Integrate by the trapezoidal rule at 10 ps, as in the chain bench (doc/records/step_check.txt)
.option method=trap

.control
set num_threads=1

* Find the balanced latch levels
op
let balanced_i = (v(xdut.div_ip) + v(xdut.div_in)) / 2
let balanced_q = (v(xdut.div_qp) + v(xdut.div_qn)) / 2
alterparam latch_i = $&balanced_i
alterparam latch_q = $&balanced_q
if state = 2
  alterparam sign_q = -1
end
if state = 3
  alterparam sign_i = -1
end
if state = 4
  alterparam sign_i = -1
  alterparam sign_q = -1
end
reset

* Run from the forced state
save v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn)
+ v(xdut.div_ip) v(xdut.div_in) v(xdut.div_qp) v(xdut.div_qn)

* End half a step off the 10 ps grid, as in the chain bench
* The fit window is 200 ns, a whole number of periods of every tone and product. It starts at
* 50 ns, not 10 ns as in the chain bench: the IF phase moves by 0.15 degree until about 40 ns,
* and that settling leaks into the product bins only about 60 dB below the tones.
let end_time = stop + 5e-12
tran 10p $&end_time

* Write the record for the post script
let pin = v(rf_in)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let latch_i = v(xdut.div_ip) - v(xdut.div_in)
let latch_q = v(xdut.div_qp) - v(xdut.div_qn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata two_tone.dat pin if_i if_q latch_i latch_q
echo "f_one $&f_one" > two_tone.params
echo "f_two $&f_two" >> two_tone.params
echo "f_lo $&f_lo" >> two_tone.params
echo "rf_amp $&rf_amp" >> two_tone.params
echo "gain_low $&gain_low" >> two_tone.params
echo "tone_two $&tone_two" >> two_tone.params
echo "start $&start" >> two_tone.params
echo "stop $&stop" >> two_tone.params
echo "state $&state" >> two_tone.params
.endc
.end
