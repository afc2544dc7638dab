* whippet-rx chain bench
.param vdd=1.2 gain_low=0 f_rf=2.46e9 f_lo=4.88e9 rf_amp=2m lo_amp=0.2
.param state=1 latch_split=0.2 start=10n stop=60n probes=0
.csparam f_rf={f_rf}
.csparam f_lo={f_lo}
.csparam state={state}
.csparam start={start}
.csparam stop={stop}
.csparam probes={probes}
.include circuits/whippet_rx.sp
.include benches/if_stage.sp

* Feed supply, enable, gain selection and reference current
vsupply vdd 0 {vdd}
ven en 0 {vdd}
* Select the gain, 1 for low gain
vgain gain_low 0 {gain_low*vdd}
iref vdd iref 20u

* Drive RF through 50 ohm, 20 MHz above the divided LO
vrf rf_source 0 sin(0 {rf_amp} {f_rf})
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

* KLU halves the run time on the extracted core; the noise bench keeps the default solver
.option klu

* Integrate by the trapezoidal rule at 10 ps in place of the configuration's gear, which
* gives the figures of gear at 4 ps in less CPU time (doc/records/step_check.txt)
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
save v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vsupply)
+ v(xdut.div_ip) v(xdut.div_in) v(xdut.div_qp) v(xdut.div_qn)

* Probe inside rx_core on the schematic only
* The extracted core keeps only its labelled ports, so `make chain-probes` sets probes=1 with --schematic.
if probes = 1
  save v(xdut.xcore.xmix_i.drain_p) v(xdut.xcore.xmix_q.drain_p)
  foreach side ip in qp qn
    foreach index 1 2 3 4 5 6 7 8 9 10 11 12
      save @n.xdut.xcore.xbuf_{$side}.xmamp{$index}.nsg13_lv_pmos[ids]
    end
  end
end
* End half a step off the 10 ps grid, as in cmfb_step
let end_time = stop + 5e-12
tran 10p $&end_time

* Write the record for the post script
let pin = v(rf_in)
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let supply = i(vsupply)
let latch_i = v(xdut.div_ip) - v(xdut.div_in)
let latch_q = v(xdut.div_qp) - v(xdut.div_qn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata chain.dat pin if_i if_q supply latch_i latch_q
echo "f_rf $&f_rf" > chain.params
echo "f_lo $&f_lo" >> chain.params
echo "start $&start" >> chain.params
echo "stop $&stop" >> chain.params
echo "state $&state" >> chain.params
echo "probes $&probes" >> chain.params

* Sum the twelve amplifier devices of each buffer
if probes = 1
  let buffer = 0 * supply
  foreach side ip in qp qn
    foreach index 1 2 3 4 5 6 7 8 9 10 11 12
      let buffer = buffer + abs(@n.xdut.xcore.xbuf_{$side}.xmamp{$index}.nsg13_lv_pmos[ids])
    end
  end
  let rf_drain_i = v(xdut.xcore.xmix_i.drain_p)
  let rf_drain_q = v(xdut.xcore.xmix_q.drain_p)
  wrdata chain_probes.dat buffer rf_drain_i rf_drain_q
end
.endc
.end
