* whippet-rx model bench, mixer noise with the LO frozen and the IF pole
* ngspice has no periodic noise analysis, so the mixer noise is an estimate from .noise
* with the LO frozen in one state and then in the opposite one.
.param vdd=1.2 f_if=20e6 pole_start=1e6 pole_stop=10e9 swing=0.5
.csparam f_low={f_if-1e6}
.csparam f_high={f_if+1e6}
.csparam pole_start={pole_start}
.csparam pole_stop={pole_stop}
.csparam swing={swing}
.include circuits/whippet_rx.sp
.include benches/if_stage.sp

* Feed supply, enable and reference current
vsupply vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 20u

* Terminate the RF input, hold the LO pins at DC
rrf rf_in 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* Wire the blocks as whippet_rx does, with a test current into lna_out
xlna rf_in lna_out ib_lna lna_low lna_low_b vdd 0 lna
xbias iref en 0 vcm ib_lna lna_low lna_low_b ib_mix ib_div ib_buf vdd 0 bias
idrive 0 lna_out dc 0 ac 1
xcore lo_p lo_n lna_out if_ip if_in if_qp if_qn div_ip div_in div_qp div_qn lo_ip lo_in lo_qp lo_qn
+ en vcm ib_mix ib_div ib_buf vdd 0 rx_core
xwires lna_out vcm ib_lna ib_mix ib_div ib_buf 0 top_wires
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

* Inject at the I output for its impedance, idle until the last run
iload if_in if_ip dc 0 ac 0

* Hold the latch outputs, open until the latch levels are known
* A divider with a still clock has no latched operating point, so the frozen LO state
* is forced at the latch outputs. The noiseless holds short the divider's own noise,
* which is LO phase noise and no part of the mixers'.
vhold_ip hold_ip 0 dc 0
vhold_in hold_in 0 dc 0
vhold_qp hold_qp 0 dc 0
vhold_qn hold_qn 0 dc 0
rhold_ip hold_ip div_ip 1e12 noisy=0
rhold_in hold_in div_in 1e12 noisy=0
rhold_qp hold_qp div_qp 1e12 noisy=0
rhold_qn hold_qn div_qn 1e12 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Find the balanced latch levels
op
let high_i = (v(div_ip) + v(div_in)) / 2 + swing / 2
let low_i = high_i - swing
let high_q = (v(div_qp) + v(div_qn)) / 2 + swing / 2
let low_q = high_q - swing
* Keep the levels as variables, since the vectors stay behind in this plot
set high_i = $&high_i
set low_i = $&low_i
set high_q = $&high_q
set low_q = $&low_q

* Output noise of both mixers in each frozen state
* Each noise run leaves its spectrum in the plot before its integral.
alter rhold_ip = 1m
alter rhold_in = 1m
alter rhold_qp = 1m
alter rhold_qn = 1m
alter vhold_ip dc = $high_i
alter vhold_in dc = $low_i
alter vhold_qp dc = $high_q
alter vhold_qn dc = $low_q
op
let latch_i = v(div_ip) - v(div_in)
let latch_q = v(div_qp) - v(div_qn)
echo "state_1 $&latch_i $&latch_q" > model_mixer_noise.states
noise v(if_ip,if_in) idrive lin 3 $&f_low $&f_high
setplot previous
let noise_i = onoise_spectrum
wrdata model_mixer_noise_i_1.dat noise_i
noise v(if_qp,if_qn) idrive lin 3 $&f_low $&f_high
setplot previous
let noise_q = onoise_spectrum
wrdata model_mixer_noise_q_1.dat noise_q
alter vhold_ip dc = $low_i
alter vhold_in dc = $high_i
alter vhold_qp dc = $low_q
alter vhold_qn dc = $high_q
op
let latch_i = v(div_ip) - v(div_in)
let latch_q = v(div_qp) - v(div_qn)
echo "state_4 $&latch_i $&latch_q" >> model_mixer_noise.states
noise v(if_ip,if_in) idrive lin 3 $&f_low $&f_high
setplot previous
let noise_i = onoise_spectrum
wrdata model_mixer_noise_i_4.dat noise_i
noise v(if_qp,if_qn) idrive lin 3 $&f_low $&f_high
setplot previous
let noise_q = onoise_spectrum
wrdata model_mixer_noise_q_4.dat noise_q

* Read the I output impedance for the IF pole
alter idrive ac = 0
alter iload ac = 1
ac dec 20 $&pole_start $&pole_stop
let zload = abs(v(if_ip) - v(if_in))
wrdata model_mixer_pole.dat zload
.endc
.end
