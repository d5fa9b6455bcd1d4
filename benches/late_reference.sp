* alrim_lna with the reference arriving 3 us after the supply, after the bias wait: settle of the receive current
.param code=8
.include $ROOT/src/spice/alrim_lna.spice

* antenna and the off-chip coil, no tone
rsrc ant 0 50
lext ant coil 109n
rext coil rf_in 9.2
.include $ROOT/benches/pad.inc

* the supply ramps at 0 and fast falls at 900 ns, but the reference ramps only from 3 us
iref vdd iref_pin pwl(0 0 3u 0 3.1u 10u)
rref vdd iref_pin 10meg
.include $ROOT/benches/ramp_code.inc

xdut rf_in rf_out iref_pin b3 b2 b1 b0 fast cal_en asleep ib_det ib_cmp0 ib_cmp1 vdd 0 alrim_lna
cload rf_out 0 200f
xdetector rf_out det cal_en ib_det vdd 0 alrim_detector

.control
save i(vdd)
tran 2n 15u 0 2n
let rx = -i(vdd)*1e3
meas tran final avg rx from=14.5u to=15u

* receive current 0.5 and 2 us after the reference, and the last time it is 1 percent off its final value
meas tran rx_half find rx at=3.6u
meas tran rx_two find rx at=5.1u
let error = abs(rx/final - 1)
meas tran off_at when error=0.01 fall=last
let settle_us = (off_at - 3.1u)*1e6
let final_ma = final
let rx_half_ma = rx_half
let rx_two_ma = rx_two
print final_ma rx_half_ma rx_two_ma settle_us
.endc
.end
