* alrim from power-up: calibration under d_cosim, receive gain, second reset
.include $ROOT/src/spice/alrim.spice
.include $ROOT/src/spice/alrim_cal_cosim.model

.param reset_again=3.7u
.include $ROOT/benches/powerup.inc

* reltol 1e-3 and the trapezoidal rule: 1.7 times shorter than reltol 1e-4, and at a 100 ps step gear damps the match and reads the tone gain 0.4 dB low
.option reltol=1e-3 method=trap

.control
save v(rf_out) v(done) v(code3) v(code2) v(code1) v(code0) i(vdd) v(xdut.xlna.xcore.gp) v(xdut.xlna.vbp) v(xdut.xlna.vbn) v(xdut.xlna.out) v(vdd) @n.xdut.xlna.xbuffer.xmf.nsg13_lv_nmos[ids] @n.xdut.xlna.xbuffer.xms.nsg13_lv_nmos[ids]
tran 100p 7.3u 0 100p

* first calibration
meas tran t_done when v(done)=0.6 rise=1
let done_us = (t_done - 90n)*1e6
print done_us
meas tran c3 find v(code3) at=3.6u
meas tran c2 find v(code2) at=3.6u
meas tran c1 find v(code1) at=3.6u
meas tran c0 find v(code0) at=3.6u
let code_first = 8*(c3 gt 0.5) + 4*(c2 gt 0.5) + 2*(c1 gt 0.5) + (c0 gt 0.5)
print code_first

* receive: tone gain over half the source emf, and supply current
* amplitude from the rms less the mean over 60 whole periods of the tone
meas tran level avg v(rf_out) from=3.5u to=3.648699u
meas tran level_rms rms v(rf_out) from=3.5u to=3.648699u
let amplitude = sqrt(2*(level_rms^2 - level^2))
let gain_db = 20*log10(amplitude/10m)
print gain_db
meas tran idd avg i(vdd) from=3.5u to=3.65u
let rx_ma = -idd*1e3
print rx_ma
meas tran out_high max v(xdut.xlna.out) from=3.5u to=3.65u
meas tran vdd_low min v(vdd) from=3.5u to=3.65u
let pmos_vds_min = vdd_low - out_high
print pmos_vds_min

* follower's least drain current while the tone is on
meas tran follower_min min @n.xdut.xlna.xbuffer.xmf.nsg13_lv_nmos[ids] from=3.5u to=3.65u
let follower_min_ua = follower_min*1e6
print follower_min_ua

* bias settled: pmos gate within 1 mV of vbp's final offset (2 percent of the core current at gm/id 20),
* vbp and vbn within 1 mV and the follower's sink current within 2 percent of their final values
* The sink is watched, not the follower, whose current moves with the tone and the detector's load.
* The search stops at the first step of the sweep (1.15 us), because each bank edge after it couples into
* the pmos gate through its coupling capacitor as signal, not as a bias error. A bias still unsettled
* there reads 1010 ns or more, over the row.
meas tran gp_final avg v(xdut.xlna.xcore.gp) from=3.5u to=3.65u
meas tran vbp_final avg v(xdut.xlna.vbp) from=3.5u to=3.65u
meas tran vbn_final avg v(xdut.xlna.vbn) from=3.5u to=3.65u
meas tran sink_final avg @n.xdut.xlna.xbuffer.xms.nsg13_lv_nmos[ids] from=3.5u to=3.65u
let gate_error = v(xdut.xlna.xcore.gp) - v(xdut.xlna.vbp) - gp_final + vbp_final
let vbp_error = v(xdut.xlna.vbp) - vbp_final
let vbn_error = v(xdut.xlna.vbn) - vbn_final
let sink_error = @n.xdut.xlna.xbuffer.xms.nsg13_lv_nmos[ids]/sink_final - 1
let core_at = 90n
let vbp_at = 90n
let vbn_at = 90n
let sink_at = 90n
let window = 90n
while window < 1.14u
  let window_end = window + 9.913n
  meas tran error_avg avg gate_error from=$&window to=$&window_end
  if abs(error_avg) gt 1m
    let core_at = window_end
  end
  meas tran error_avg avg vbp_error from=$&window to=$&window_end
  if abs(error_avg) gt 1m
    let vbp_at = window_end
  end
  meas tran error_avg avg vbn_error from=$&window to=$&window_end
  if abs(error_avg) gt 1m
    let vbn_at = window_end
  end
  meas tran error_avg avg sink_error from=$&window to=$&window_end
  if abs(error_avg) gt 20m
    let sink_at = window_end
  end
  let window = window + 20n
end
let startup_core_ns = (core_at - 90n)*1e9
let startup_vbp_ns = (vbp_at - 90n)*1e9
let startup_vbn_ns = (vbn_at - 90n)*1e9
let startup_sink_ns = (sink_at - 90n)*1e9
print startup_core_ns startup_vbp_ns startup_vbn_ns startup_sink_ns
let startup_ns = startup_core_ns
if startup_vbp_ns gt startup_ns
  let startup_ns = startup_vbp_ns
end
if startup_vbn_ns gt startup_ns
  let startup_ns = startup_vbn_ns
end
if startup_sink_ns gt startup_ns
  let startup_ns = startup_sink_ns
end
print startup_ns

* second calibration after a new reset
meas tran t_done2 when v(done)=0.6 rise=2
meas tran d3 find v(code3) at=7.15u
meas tran d2 find v(code2) at=7.15u
meas tran d1 find v(code1) at=7.15u
meas tran d0 find v(code0) at=7.15u
let code_second = 8*(d3 gt 0.5) + 4*(d2 gt 0.5) + 2*(d1 gt 0.5) + (d0 gt 0.5)
print code_second
meas tran level2 avg v(rf_out) from=7.1u to=7.248699u
meas tran level2_rms rms v(rf_out) from=7.1u to=7.248699u
let amplitude2 = sqrt(2*(level2_rms^2 - level2^2))
let gain_second_db = 20*log10(amplitude2/10m)
print gain_second_db
quit
.endc
.end
