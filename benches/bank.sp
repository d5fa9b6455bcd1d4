* alrim_lna bank centring: small-signal gain and match at every code, rf_in as bonded
.param code=0
.include $ROOT/src/spice/alrim_lna.spice

* antenna and the off-chip coil
vsrc src 0 dc 0 ac 2
rsrc src ant 50 noisy=0
lext ant coil 109n
rext coil rf_in 9.2
.include $ROOT/benches/pad.inc

* supplies, reference and bank code
.include $ROOT/benches/static_code.inc

xdut rf_in rf_out iref_pin b3 b2 b1 b0 fast cal_en asleep ib_det ib_cmp0 ib_cmp1 vdd 0 alrim_lna
cload rf_out 0 200f
xdetector rf_out det cal_en ib_det vdd 0 alrim_detector

.control
let code = 0
let best_code = 0
let best_gain_db = -100
let codes_meeting = 0
let worst_s11_meeting = -100
while code < 16
  alterparam code = $&code
  reset
  ac lin 11 401e6 406e6
  meas ac gain find vdb(rf_out) at=403.5e6
  let s11 = db(v(ant) - 1)
  meas ac s11_max max s11
  if gain gt best_gain_db
    let best_gain_db = gain
    let best_code = code
  end
  if s11_max le -10
    let codes_meeting = codes_meeting + 1
  end
  echo "code $&code: gain $&gain dB, worst s11 $&s11_max dB"
  let code = code + 1
end
print best_code best_gain_db codes_meeting
.endc
.end
