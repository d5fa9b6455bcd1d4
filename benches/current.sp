* alrim_lna receive current after power-up at the reset code, calibration blocks off
.param code=8
.include $ROOT/src/spice/alrim_lna.spice

* antenna and the off-chip coil, no tone
rsrc ant 0 50
lext ant coil 109n
rext coil rf_in 9.2
.include $ROOT/benches/pad.inc

* reference ramped with the supply
iref vdd iref_pin pwl(0 0 100n 10u)
rref vdd iref_pin 10meg
.include $ROOT/benches/ramp_code.inc

xdut rf_in rf_out iref_pin b3 b2 b1 b0 fast cal_en asleep ib_det ib_cmp0 ib_cmp1 vdd 0 alrim_lna
cload rf_out 0 200f
xdetector rf_out det cal_en ib_det vdd 0 alrim_detector

.control
save i(vdd) v(xdut.out) v(xdut.rep)
tran 1n 2u 0 1n
meas tran idd avg i(vdd) from=1.8u to=2u
let rx_ma = -idd*1e3
print rx_ma
meas tran out_dc avg v(xdut.out) from=1.8u to=2u
meas tran rep_dc avg v(xdut.rep) from=1.8u to=2u
let replica_error_mv = (rep_dc - out_dc)*1e3
print replica_error_mv
.endc
.end
