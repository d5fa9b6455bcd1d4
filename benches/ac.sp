* alrim_lna small-signal gain, match and noise at one code
.param code=8
.include $ROOT/src/spice/alrim_lna.spice

* antenna and the off-chip coil
* ngspice 45 takes a resistor's temp as an offset from tnom, so the antenna is
* noiseless here and its 290 K noise is put in through the gain from its emf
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
op
let idd = -i(vdd)
print idd
ac lin 21 401e6 406e6
let gain = db(v(rf_out))
let s11 = db(v(ant) - 1)
meas ac gain_db find gain at=403.5e6
meas ac s11_401 find s11 at=401e6
meas ac s11_406 find s11 at=406e6
meas ac s11_db max s11
meas ac gain_mag find vm(rf_out) at=403.5e6
set response = $curplot
noise v(rf_out) vsrc lin 1 403.5e6 403.5e6 1
setplot noise1
let source_noise = 4*1.380649e-23*290*50*({$response}.gain_mag/2)^2
let nf = 10*log10(1 + onoise_spectrum^2/source_noise)
print nf

* each element's contribution, as onoise_ lines
print all
.endc
.end
