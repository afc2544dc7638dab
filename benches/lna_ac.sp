* whippet-rx LNA small-signal bench
.param vdd=1.2 gain_low=0
.param band_start=2.40e9 band_stop=2.48e9 f_noise=2.44e9 k_start=0.1e9 k_stop=10e9
.csparam band_start={band_start}
.csparam band_stop={band_stop}
.csparam f_noise={f_noise}
.csparam k_start={k_start}
.csparam k_stop={k_stop}
.include circuits/whippet_rx.sp
.include benches/if_stage.sp

* Feed supply, enable, gain selection and reference current
vsupply vdd 0 {vdd}
ven en 0 {vdd}
* Select the gain, 1 for low gain
vgain gain_low 0 {gain_low*vdd}
iref vdd iref 20u

* Hold the LO pins through 50 ohm at DC
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* Drive RF from a noiseless 50 ohm, so .noise gives the added noise alone
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_tap 50 noisy=0
rswitch_source rf_tap rf_in 1m noisy=0

* Add S-parameter ports, held open by the bench switches until the two-port run
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
rswitch_port1 port1 rf_in 1e12 noisy=0
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cport2 xdut.lna_out port2_tap 20p
rswitch_port2 port2_tap port2 1e12 noisy=0

xdut rf_in lo_p lo_n if_ip if_in if_qp if_qn iref en gain_low vdd 0 whippet_rx
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Sweep the input match with the mixers as load and port 2 removed
ac lin 41 $&band_start $&band_stop
let pin_re = real(v(rf_in))
let pin_im = imag(v(rf_in))
let source = real(v(rf_source))
wrdata s11.dat pin_re pin_im source

* Refer the noise at the LNA output to the source
noise v(xdut.lna_out) vrf lin 9 $&band_start $&band_stop
setplot noise1
let input_noise = inoise_spectrum
wrdata noise.dat input_noise

* Run the two-port with port 2 AC-coupled at lna_out
alter rswitch_source = 1e12
alter rswitch_port1 = 1m
alter rswitch_port2 = 1m
sp dec 40 $&k_start $&k_stop
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
wrdata sparam.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im

echo "band_start $&band_start" > lna_ac.params
echo "band_stop $&band_stop" >> lna_ac.params
echo "f_noise $&f_noise" >> lna_ac.params
echo "k_start $&k_start" >> lna_ac.params
echo "k_stop $&k_stop" >> lna_ac.params
.endc
.end
