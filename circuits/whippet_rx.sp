* whippet-rx top
.subckt whippet_rx rf_in lo_p lo_n if_ip if_in if_qp if_qn iref en gain_low vdd vss

* Place front end and bias outside the drawn core
xlna rf_in lna_out ib_lna lna_low lna_low_b vdd vss lna
xbias iref en gain_low vcm ib_lna lna_low lna_low_b ib_mix ib_div ib_buf vdd vss bias

* Place the drawn core
xcore lo_p lo_n lna_out if_ip if_in if_qp if_qn div_ip div_in div_qp div_qn lo_ip lo_in lo_qp lo_qn
+ en vcm ib_mix ib_div ib_buf vdd vss rx_core

xwires lna_out vcm ib_lna ib_mix ib_div ib_buf vss top_wires
.ends whippet_rx

* Estimated wire loads between the blocks
.subckt top_wires lna_out vcm ib_lna ib_mix ib_div ib_buf vss
* lna_out runs about 150 um from the LNA tank to the core edge
xwire_lna lna_out vss cparasitic c=25f
xwire_vcm vcm vss cparasitic c=20f
xwire_ib_lna ib_lna vss cparasitic c=5f
xwire_mix ib_mix vss cparasitic c=15f
xwire_div ib_div vss cparasitic c=15f
* one line runs to all four buffers
xwire_buf ib_buf vss cparasitic c=30f
.ends top_wires
