* whippet-rx LNA enable bench
* The LNA and the bias network alone, so that a run of microseconds stays short. The
* other bias lines end in resistors, and the mixers' load on lna_out is a 0.23 pF stand-in.
.param vdd=1.2 f_rf=2.46e9 rf_amp=2m enable_at=10n stop=3u window=10n
.csparam f_rf={f_rf}
.csparam enable_at={enable_at}
.csparam stop={stop}
.csparam window={window}

* Hold the supply, raise enable
vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 {enable_at} 0 {enable_at+0.1n} {vdd})
iref vdd iref 20u

* Drive RF through 50 ohm
vrf rf_source 0 sin(0 {rf_amp} {f_rf})
rrf rf_source rf_in 50

xlna rf_in lna_out ib_lna lna_low lna_low_b vdd 0 lna
xbias iref en 0 vcm ib_lna lna_low lna_low_b ib_mix ib_div ib_buf vdd 0 bias
xmixers lna_out 0 cparasitic c=230f
rmix ib_mix 0 1k
rdiv ib_div 0 1k
rbuf vdd ib_buf 1k
cvcm vcm 0 1p

* Integrate by the trapezoidal rule at 20 ps in place of the configuration's gear, which
* gives the figures of gear at 10 ps in less CPU time (doc/records/step_check.txt)
.option method=trap

.control
set num_threads=1
save v(lna_out) v(en)
* End half a step off the 20 ps grid, as in cmfb_step
let end_time = stop + 10e-12
tran 20p $&end_time

* Write the record for the post script
let lna_out = v(lna_out)
let enable = v(en)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lna_enable.dat lna_out enable
echo "f_rf $&f_rf" > lna_enable.params
echo "window $&window" >> lna_enable.params
.endc
.end
