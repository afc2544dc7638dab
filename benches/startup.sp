* whippet-rx start-up bench
.param vdd=1.2 f_lo=4.88e9 lo_amp=0.2
.param state=0 latch_split=0.2
.csparam state={state}
.csparam f_lo={f_lo}
.include circuits/whippet_rx.sp
.include benches/if_stage.sp

* Ramp supply and enable for a power-up, or pulse enable low for a re-enable
.param supply_start={vdd} enable_start={vdd} enable_low={vdd} disable_start=5n disable_ns=10n
.csparam disable_ns={disable_ns}
vsupply vdd 0 pwl(0 {supply_start} 5n {vdd})
ven en 0 pwl(0 {enable_start} {disable_start} {enable_start} {disable_start+0.1n} {enable_low}
+ {disable_start+disable_ns} {enable_low} {disable_start+disable_ns+0.1n} {vdd})
iref vdd iref 20u

* Terminate the RF input
rrf rf_in 0 50

* Drive the LO differentially through 50 ohm each
vlo_p lo_source_p 0 sin(0 {lo_amp} {f_lo} 0 0 0)
vlo_n lo_source_n 0 sin(0 {lo_amp} {f_lo} 0 0 180)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

xdut rf_in lo_p lo_n if_ip if_in if_qp if_qn iref en 0 vdd 0 whippet_rx
xif_i if_ip if_in 0 if_stage
xif_q if_qp if_qn 0 if_stage

* Set the initial latch state, split_i and split_q being the forced differential voltages
.param latch_i=0.6 latch_q=0.6 split_i=0.2 split_q=0.2
.ic v(xdut.div_ip)={latch_i+split_i/2} v(xdut.div_in)={latch_i-split_i/2}
.ic v(xdut.div_qp)={latch_q+split_q/2} v(xdut.div_qn)={latch_q-split_q/2}

* Use KLU, because the default solver lost the 1 mV start state in gmin stepping on the extracted core at ss_cold
.option klu

* Integrate by the trapezoidal rule in place of the configuration's gear, at the steps below,
* which give the figures of gear at 4 ps in less CPU time (doc/records/step_check.txt)
.option method=trap

.control
set num_threads=1

* Find the balanced latch levels
op
let balanced_i = (v(xdut.div_ip) + v(xdut.div_in)) / 2
let balanced_q = (v(xdut.div_qp) + v(xdut.div_qn)) / 2
alterparam latch_i = $&balanced_i
alterparam latch_q = $&balanced_q

* Step of every run
* At 10 ps the power-up and re-enable settling moves by up to 0.6 ns, one or two I periods of
* the round-off that ends the balanced wait, against 6 ps (doc/records/step_check.txt).
let tran_step = 10e-12

* Power up from 0 V in state 0, with en low until 15 ns
* The power-up and re-enable runs stop 60 ns after en rises, twice the slowest settling seen on
* the drawn core, so a start slower than about 55 ns fails the run rather than reading under 100 ns.
* The latch-state runs stop at 10 ns, since a forced state settles within 2 ns.
let stop = 10e-9
if state = 0
  alterparam supply_start = 0
  alterparam enable_start = 0
  alterparam enable_low = 0
  alterparam latch_i = 0
  alterparam latch_q = 0
  alterparam split_i = 0
  alterparam split_q = 0
  let stop = 75e-9
end
if state = 2
  alterparam split_q = -0.2
end
if state = 3
  alterparam split_i = -0.2
end
if state = 4
  alterparam split_i = -0.2
  alterparam split_q = -0.2
end
if state = 5
  alterparam split_i = 1m
  alterparam split_q = 0
end
if state = 6
  alterparam split_i = -1m
  alterparam split_q = 0
end

* Re-enable in state 7 from state 1, en low from 5 ns for disable_ns
if state = 7
  alterparam enable_low = 0
  let stop = 5e-9 + disable_ns + 60e-9
end
reset

* Run from the stated start
save v(lo_p) v(lo_n) v(xdut.div_ip) v(xdut.div_in) v(xdut.div_qp) v(xdut.div_qn)
+ v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.vcm) v(en)
* End half a step off the step grid, as in cmfb_step
let end_time = stop + tran_step / 2
tran $&tran_step $&end_time

* Write the record for the post script
let clock = v(lo_p) - v(lo_n)
let latch_i = v(xdut.div_ip) - v(xdut.div_in)
let latch_q = v(xdut.div_qp) - v(xdut.div_qn)
let if_ip = v(if_ip)
let if_in = v(if_in)
let if_qp = v(if_qp)
let if_qn = v(if_qn)
let vcm = v(xdut.vcm)
let enable = v(en)
let span = 10 / f_lo
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat clock latch_i latch_q if_ip if_in if_qp if_qn vcm enable
echo "state $&state" > startup.params
echo "span $&span" >> startup.params
.endc
.end
