* Receiver core
.subckt rx_core lo_p lo_n lna_out if_ip if_in if_qp if_qn div_ip div_in div_qp div_qn lo_ip lo_in lo_qp lo_qn
+ en vcm ib_mix ib_div ib_buf vdd vss

* Make the quadrature LO
xdivider lo_p lo_n div_ip div_in div_qp div_qn en ib_div vdd vss divider

* Buffer the LO, each buffer fed from the opposite phase because the stage inverts
* The four buffers share one bias line, so neither the threshold error of their diodes nor
* that of the bias network's sinks reaches the I/Q phase.
xbuf_ip div_in lo_ip ib_buf vdd vss lo_buffer
xbuf_in div_ip lo_in ib_buf vdd vss lo_buffer
xbuf_qp div_qn lo_qp ib_buf vdd vss lo_buffer
xbuf_qn div_qp lo_qn ib_buf vdd vss lo_buffer

* Bias both RF pairs from one replica
* Two 1 um fingers at 40 uA match the RF devices' current density. One replica for both
* mixers keeps its threshold error out of the I/Q gain imbalance.
XMrf_replica1 ib_mix ib_mix vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrf_replica2 ib_mix ib_mix vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Mix to I and Q
xmix_i lna_out lo_ip lo_in if_ip if_in vcm ib_mix vdd vss mixer
xmix_q lna_out lo_qp lo_qn if_qp if_qn vcm ib_mix vdd vss mixer

.ends rx_core
