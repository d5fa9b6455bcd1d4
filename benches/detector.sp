* alrim detector and track-and-hold bench

* supplies, one source per block so that off_ua is the detector alone
vdd vdd 0 {vdd}
vdd_hold vdd_hold 0 {vdd}
vdd_load vdd_load 0 {vdd}
vddd vddd 0 {vddd}

* tone at 403.5 MHz on 0.6 V behind 400 ohm and 200 fF in place of rf_out, off for the first 20 ns
vamplitude amplitude 0 pwl(0 0 20n 0 20.1n 50m 400n 50m 400.1n 79m 600n 79m 600.1n 88.64m 800n 88.64m 800.1n 220m 1000n 220m 1000.1n 0)
btone tone 0 v=0.6+v(amplitude)*sin(2*pi*403.5e6*time)
rsource tone in 400
csource in 0 200f

* cal_en and track through kit buffers
vcal cal_drive 0 pwl(0 0 20n 0 20.1n {vddd})
rcal cal_drive cal_buffer 100
xcal cal_en cal_buffer vddd 0 sg13g2_buf_2
vtrack track_drive 0 pwl(0 0 560n 0 560.1n {vddd} 585n {vddd} 585.1n 0 760n 0 760.1n {vddd} 785n {vddd} 785.1n 0)
rtrack track_drive track_buffer 100
xtrack track track_buffer vddd 0 sg13g2_buf_2

* alrim_bias sinks ib only while cal_en is high
* the bias block itself, fed the bench reference
iref_bench vdd_load iref 10u
rref_bench vdd_load iref 10meg
* no core here, so the replica servo's inputs are grounded
xbias iref cal_en 0 0 0 0 vbp vbn ib ib_better ib_worse vdd_load 0 alrim_bias

xdetector in det cal_en ib vdd 0 alrim_detector
xtrackhold det track hold vdd_hold 0 alrim_trackhold

* the two comparators on det and hold, powered and not strobed
vstrobe strobe_drive 0 0
rstrobe strobe_drive strobe_buffer 100
xstrobe strobe strobe_buffer vddd 0 sg13g2_buf_2
xbetter det hold strobe cal_en ib_better better vdd_load 0 alrim_comparator
xworse hold det strobe cal_en ib_worse worse vdd_load 0 alrim_comparator

.control
set num_threads=1
save v(det) v(hold) i(vdd)
tran 20p 3200n 0 50p

* off current before cal_en rises, tone still off
meas tran off_current avg i(vdd) from=2n to=18n

* levels and slope
meas tran det50 find v(det) at=400n
meas tran det79 find v(det) at=550n
meas tran det89 avg v(det) from=735n to=755n
meas tran det220 find v(det) at=1000n

* ripple at 79 mV and at 220 mV peak
meas tran top79 max v(det) from=520n to=550n
meas tran bottom79 min v(det) from=520n to=550n
meas tran top220 max v(det) from=970n to=1000n
meas tran bottom220 min v(det) from=970n to=1000n

* settling after the 1 dB step at 600 ns, the second track pulse starts at 760 ns
let error = abs(v(det) - det89)
let outside = (error gt 1e-4) * (time gt 600n) * (time lt 755n)
let last_outside = vecmax(outside * time)

* acquisition 20 ns into the second track pulse, then pedestal and droop 2.4 us after it ends
* det swings by about 250 mV after the hold, so droop_mv includes what the comparators' input pairs couple into hold
meas tran hold780 find v(hold) at=780n
meas tran det780 find v(det) at=780n
meas tran det_tracked find v(det) at=784.9n
meas tran hold_late find v(hold) at=3185n

let det_mv = det79 * 1000
let slope_mv_per_db = (det89 - det79) * 1000
let ripple79 = (top79 - bottom79) * 1000
let ripple220 = (top220 - bottom220) * 1000
let ripple_mv = (ripple79 + ripple220 + abs(ripple79 - ripple220)) / 2
let settle_ns = (last_outside - 600n) * 1e9
let det50_mv = det50 * 1000
let det220_mv = det220 * 1000
let acq_mv = abs(hold780 - det780) * 1000
let droop_mv = abs(hold_late - det_tracked) * 1000
let off_ua = -off_current * 1e6
echo "det_mv = $&det_mv"
echo "slope_mv_per_db = $&slope_mv_per_db"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
echo "det50_mv = $&det50_mv"
echo "det220_mv = $&det220_mv"
echo "acq_mv = $&acq_mv"
echo "droop_mv = $&droop_mv"
echo "off_ua = $&off_ua"
.endc
.end
