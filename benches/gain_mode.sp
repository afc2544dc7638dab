* whippet-rx gain-mode bench
* The LNA and the bias network alone, as in lna_enable, so that a run of microseconds stays
* short. The other bias lines end in resistors, and the mixers' load on lna_out is a 0.23 pF
* stand-in. gain_low rises once and falls once, so one run holds both changes. After 600 ns
* in low gain the change back at tt reads within one 10 ns window of a run held 1.45 us in
* low gain, where 200 ns read 70 ns quicker, because the bias lines had not discharged. High
* gain returns within about a microsecond, so the run stops 1.8 us after the change back.
.param vdd=1.2 f_rf=2.46e9 rf_amp=2m to_low_at=50n to_high_at=650n stop=2.45u window=10n step=40p
.csparam f_rf={f_rf}
.csparam stop={stop}
.csparam window={window}
.csparam step={step}
.csparam vdd={vdd}

* Hold the supply and enable, and change the gain twice
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vgain gain_low 0 pwl(0 0 {to_low_at} 0 {to_low_at+0.1n} {vdd} {to_high_at} {vdd} {to_high_at+0.1n} 0)
iref vdd iref 20u

* Drive RF through 50 ohm
vrf rf_source 0 sin(0 {rf_amp} {f_rf})
rrf rf_source rf_in 50

xlna rf_in lna_out ib_lna lna_low lna_low_b vdd 0 lna
xbias iref en gain_low vcm ib_lna lna_low lna_low_b ib_mix ib_div ib_buf vdd 0 bias
xmixers lna_out 0 cparasitic c=230f
rmix ib_mix 0 1k
rdiv ib_div 0 1k
rbuf vdd ib_buf 1k
cvcm vcm 0 1p

* Integrate by the trapezoidal rule at 40 ps and reltol 1e-3 in place of the configuration's
* gear at reltol 1e-4: at tt it gives the same change back to high gain as 10 ps at 1e-4, and the
* change to low gain one 10 ns window later, in a third of the time (doc/records/step_check.txt).
.option method=trap reltol=1e-3

.control
set num_threads=1
save v(lna_out) v(gain_low)
* End half a step off the step grid, as in cmfb_step
let end_time = stop + step / 2
tran $&step $&end_time

* Write the record for the post script
let lna_out = v(lna_out)
let gain_low = v(gain_low)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata gain_mode.dat lna_out gain_low
echo "f_rf $&f_rf" > gain_mode.params
echo "window $&window" >> gain_mode.params
echo "vdd $&vdd" >> gain_mode.params
.endc
.end
