* whippet-rx model bench, LNA small signal
.param vdd=1.2 gain_low=0 f_rf=2.46e9
.csparam f_low={f_rf-10e6}
.csparam f_high={f_rf+10e6}
.csparam f_rf={f_rf}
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

* Drive RF from a noiseless 50 ohm, so .noise gives the added noise alone
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_in 50 noisy=0

* Inject at lna_out for its impedance, idle until the last run
iprobe 0 xdut.lna_out dc 0 ac 0

xdut rf_in lo_p lo_n if_ip if_in if_qp if_qn iref en gain_low vdd 0 whippet_rx
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Sweep 10 MHz either side of the RF, since the post reads at least two points
* Gain from the source and the pin to lna_out, with the mixers as load
ac lin 3 $&f_low $&f_high
let pin_re = real(v(rf_in))
let pin_im = imag(v(rf_in))
let out_re = real(v(xdut.lna_out))
let out_im = imag(v(xdut.lna_out))
wrdata model_lna_gain.dat pin_re pin_im out_re out_im

* Refer the noise at lna_out to the source
noise v(xdut.lna_out) vrf lin 3 $&f_low $&f_high
setplot noise1
let input_noise = inoise_spectrum
wrdata model_lna_noise.dat input_noise
setplot ac1

* Read the impedance at lna_out with the source quiet
alter vrf ac = 0
alter iprobe ac = 1
ac lin 3 $&f_low $&f_high
let zout_re = real(v(xdut.lna_out))
let zout_im = imag(v(xdut.lna_out))
wrdata model_lna_zout.dat zout_re zout_im
echo "f_rf $&f_rf" > model_lna.params
.endc
.end
