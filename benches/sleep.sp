* alrim asleep: supply current of the analog blocks with every bias leg open, the reference counted apart
.param code=8
.include $ROOT/src/spice/alrim_lna.spice

* antenna and the off-chip coil, no tone
rsrc ant 0 50
lext ant coil 109n
rext coil rf_in 9.2
.include $ROOT/benches/pad.inc

* the reference from its own supply, so that i(vdd) leaves it out
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
iref vref iref_pin 10u
rref vref iref_pin 10meg

* the calibrated code held on vddd, sleep asserted, every calibration control low
.include $ROOT/benches/bank_code.inc
vhigh high_in 0 {vddd}
xbuff fast low_in vddd 0 sg13g2_buf_2
xbufc cal_en low_in vddd 0 sg13g2_buf_2
xbufs asleep high_in vddd 0 sg13g2_buf_2
xbufst strobe low_in vddd 0 sg13g2_buf_2
xbuft track low_in vddd 0 sg13g2_buf_2

xdut rf_in rf_out iref_pin b3 b2 b1 b0 fast cal_en asleep ib_det ib_cmp0 ib_cmp1 vdd 0 alrim_lna
cload rf_out 0 200f
* the calibration blocks draw vdd through a 0 V source of their own, which counts their share
vcal vdd vdd_cal 0
xdetector rf_out det cal_en ib_det vdd_cal 0 alrim_detector
xtrackhold det track hold vdd_cal 0 alrim_trackhold
xbetter det hold strobe cal_en ib_cmp0 better vdd_cal 0 alrim_comparator
xworse hold det strobe cal_en ib_cmp1 worse vdd_cal 0 alrim_comparator

* The operating point is the state that a long sleep leaves. Leakage alone sets the core's output and
* the detector's nodes, so a transient would need milliseconds to reach it.
.control
op
let sleep_ua = -i(vdd)*1e6
let reference_ua = -i(vref)*1e6
let calibration_ua = i(vcal)*1e6
let lna_ua = sleep_ua - calibration_ua
let vbp_mv = (v(vdd) - v(xdut.vbp))*1e3
let vbn_mv = v(xdut.vbn)*1e3
let out_mv = v(xdut.out)*1e3
print sleep_ua lna_ua calibration_ua reference_ua vbp_mv vbn_mv out_mv
.endc
.end
