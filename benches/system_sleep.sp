* alrim from power-up with sleep high: calibration, sleep at done, then a wake
.include $ROOT/src/spice/alrim.spice
.include $ROOT/src/spice/alrim_cal_cosim.model

.include $ROOT/benches/powerup.inc
.param reset_again=1 sleep_start=1 sleep_fall=3.7u

* reltol 1e-3 and the trapezoidal rule, as in the power-up deck
.option reltol=1e-3 method=trap

.control
save v(rf_out) v(done) v(code3) v(code2) v(code1) v(code0) i(vdd)
tran 100p 4.85u 0 100p

* the code after calibration, asleep, and after the wake
meas tran c3 find v(code3) at=3.45u
meas tran c2 find v(code2) at=3.45u
meas tran c1 find v(code1) at=3.45u
meas tran c0 find v(code0) at=3.45u
let code_first = 8*(c3 gt 0.5) + 4*(c2 gt 0.5) + 2*(c1 gt 0.5) + (c0 gt 0.5)
meas tran e3 find v(code3) at=4.8u
meas tran e2 find v(code2) at=4.8u
meas tran e1 find v(code1) at=4.8u
meas tran e0 find v(code0) at=4.8u
let code_wake = 8*(e3 gt 0.5) + 4*(e2 gt 0.5) + 2*(e1 gt 0.5) + (e0 gt 0.5)
let code_change = code_wake ne code_first
print code_first code_wake code_change

* done, and the current asleep
meas tran t_done when v(done)=0.6 rise=1
let done_us = (t_done - 90n)*1e6
meas tran idd_asleep avg i(vdd) from=3.6u to=3.7u
let asleep_ua = -idd_asleep*1e6
print done_us asleep_ua

* tone gain over 60 whole periods ending 1.1 us after sleep falls
meas tran level avg v(rf_out) from=4.651301u to=4.8u
meas tran level_rms rms v(rf_out) from=4.651301u to=4.8u
let gain_db = 20*log10(sqrt(2*(level_rms^2 - level^2))/10m)
print gain_db
quit
.endc
.end
