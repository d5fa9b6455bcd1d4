* supplies, reference, and a fixed bank code with the calibration off, all through kit buffers
.param asleep=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

iref vdd iref_pin 10u
rref vdd iref_pin 10meg

.include $ROOT/benches/bank_code.inc
xbuff fast low_in vddd 0 sg13g2_buf_2
xbufc cal_en low_in vddd 0 sg13g2_buf_2
vasleep asleep_in 0 {vddd*asleep}
xbufs asleep asleep_in vddd 0 sg13g2_buf_2
