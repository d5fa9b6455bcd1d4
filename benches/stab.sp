* alrim_core feedback loop: phase margin at every bank code, Tian probe between out and fb
.param code=0 vac=1 iac=0 servo_vac=0 servo_iac=0
.include $ROOT/src/spice/alrim_lna.spice

* antenna and off-chip coil
rsrc ant 0 50
lext ant coil 109n
rext coil rf_in 9.2
.include $ROOT/benches/pad.inc

* supplies, reference and bank code
.include $ROOT/benches/static_code.inc

* loop broken at the core's output, probe on the feedback side
xcore rf_in out fb b3 b2 b1 b0 fast vbp rep_core vdd 0 alrim_core
vprobe fb out dc 0 ac {vac}
iprobe 0 fb dc 0 ac {iac}
* the bias's replica servo broken at rep, probe on the bias side
vservo rep_bias rep_core dc 0 ac {servo_vac}
iservo 0 rep_bias dc 0 ac {servo_iac}
xbias iref_pin cal_en asleep fast out rep_bias vbp vbn ib_det ib_cmp0 ib_cmp1 vdd 0 alrim_bias
xbuffer out rf_out vbn asleep vdd 0 alrim_buffer
cload rf_out 0 200f
xdetector rf_out det cal_en ib_det vdd 0 alrim_detector

.control
let worst = 360
let code = 0
while code < 16
  alterparam code = $&code
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 40 1e5 1e11
  set voltage_run = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 40 1e5 1e11

  * middlebrook's double injection: loop = (tv ti - 1)/(tv + ti + 2)
  let ia = i(vprobe)
  let ti = ia/(1 - ia)
  let tv = -{$voltage_run}.v(out)/{$voltage_run}.v(fb)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)

  * every unity crossing counts, the coil can add more than one
  let crossings = 0
  let n = length(mag)
  let k = 1
  while k < n
    if mag[k-1] >= 0
      if mag[k] < 0
        let x = mag[k-1]/(mag[k-1] - mag[k])
        let phase_x = phase[k-1] + x*(phase[k] - phase[k-1])
        let margin = 180 - abs(phase_x - phase[0])
        let crossings = crossings + 1
        if margin < worst
          let worst = margin
        end
      end
    end
    let k = k + 1
  end
  let dc_gain = mag[0]
  echo code $&code loop gain $&dc_gain dB, crossings $&crossings, worst so far $&worst
  let code = code + 1
end
echo pm_deg = $&worst

* replica servo of the bias at the reset code, same probe
alterparam code = 8
alterparam vac = 0
alterparam iac = 0
alterparam servo_vac = 1
alterparam servo_iac = 0
reset
ac dec 40 1e3 1e10
set voltage_run = $curplot
alterparam servo_vac = 0
alterparam servo_iac = 1
reset
ac dec 40 1e3 1e10
let ia = i(vservo)
let ti = ia/(1 - ia)
let tv = -{$voltage_run}.v(rep_core)/{$voltage_run}.v(rep_bias)
let loop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
let servo_worst = 360
let n = length(mag)
let k = 1
while k < n
  if mag[k-1] >= 0
    if mag[k] < 0
      let x = mag[k-1]/(mag[k-1] - mag[k])
      let phase_x = phase[k-1] + x*(phase[k] - phase[k-1])
      let margin = 180 - abs(phase_x - phase[0])
      if margin < servo_worst
        let servo_worst = margin
      end
    end
  end
  let k = k + 1
end
let servo_dc_gain_db = mag[0]
print servo_dc_gain_db
echo servo_pm_deg = $&servo_worst
.endc
.end
