* alrim_lna waking from a long sleep at the code of highest gain: tone gain 1 us after sleep falls
.param code=8 asleep_start=0
.include $ROOT/src/spice/alrim_lna.spice

* -30 dBm at 403.5 MHz from 50 ohm, then the off-chip coil
vsrc src 0 dc 0 ac 2 sin(0 20m 403.5e6)
rsrc src ant 50
lext ant coil 109n
rext coil rf_in 9.2
.include $ROOT/benches/pad.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref_pin 10u
rref vdd iref_pin 10meg

* sleep falls at 50 ns and fast is high for the 8 clock cycles of the bias wait, as alrim_cal drives them
vasleep asleep_in 0 pwl(0 {vddd*asleep_start} 50n {vddd*asleep_start} 50.2n 0)
vfast fast_in 0 pwl(0 0 50n 0 50.2n {vddd*asleep_start} 450n {vddd*asleep_start} 450.2n 0)
.include $ROOT/benches/bank_code.inc
xbuff fast fast_in vddd 0 sg13g2_buf_2
xbufc cal_en low_in vddd 0 sg13g2_buf_2
xbufs asleep asleep_in vddd 0 sg13g2_buf_2

xdut rf_in rf_out iref_pin b3 b2 b1 b0 fast cal_en asleep ib_det ib_cmp0 ib_cmp1 vdd 0 alrim_lna
cload rf_out 0 200f
xdetector rf_out det cal_en ib_det vdd 0 alrim_detector

* reltol 1e-3 and the trapezoidal rule, as in the power-up deck, whose tone gain they keep
.option reltol=1e-3 method=trap

.control
* the code of highest small-signal gain, awake
let code = 0
let best_code = 0
let best_gain_db = -100
while code < 16
  alterparam code = $&code
  reset
  ac lin 3 403e6 404e6
  meas ac gain find vdb(rf_out) at=403.5e6
  if gain gt best_gain_db
    let best_gain_db = gain
    let best_code = code
  end
  let code = code + 1
end
print best_code best_gain_db

* from the operating point asleep, which is where a long sleep leaves every bias node
alterparam code = $&best_code
alterparam asleep_start = 1
reset
save v(rf_out) v(xdut.vbp) v(xdut.vbn)
tran 100p 3.2u 0 100p

* tone gain over 60 whole periods ending 1 us after sleep falls, and at the end of the run
meas tran level avg v(rf_out) from=0.901301u to=1.05u
meas tran level_rms rms v(rf_out) from=0.901301u to=1.05u
let wake_gain_db = 20*log10(sqrt(2*(level_rms^2 - level^2))/10m)
meas tran final avg v(rf_out) from=3.051301u to=3.2u
meas tran final_rms rms v(rf_out) from=3.051301u to=3.2u
let settled_gain_db = 20*log10(sqrt(2*(final_rms^2 - final^2))/10m)
let wake_error_db = abs(wake_gain_db - settled_gain_db)
print wake_gain_db settled_gain_db wake_error_db
.endc
.end
