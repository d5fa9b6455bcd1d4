* alrim_lna: core, bias and buffer

.subckt alrim_lna rf_in rf_out iref b3 b2 b1 b0 fast cal_en asleep ib_det ib_cmp0 ib_cmp1 vdd vss
xcore rf_in out out b3 b2 b1 b0 fast vbp rep vdd vss alrim_core
xbias iref cal_en asleep fast out rep vbp vbn ib_det ib_cmp0 ib_cmp1 vdd vss alrim_bias
xbuffer out rf_out vbn asleep vdd vss alrim_buffer
.ends alrim_lna
