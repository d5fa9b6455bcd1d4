* alrim feedback loops: phase margin of the core's loop at every bank code and of the bias's replica servo, Tian probes
.param code=0 loop_vac=0 loop_iac=0 servo_vac=0 servo_iac=0
.include $ROOT/src/spice/alrim_lna.spice

* antenna and off-chip coil, the source with no excitation of its own
rsrc ant 0 50
lext ant coil 109n
rext coil rf_in 9.2
.include $ROOT/benches/pad.inc

* supplies, reference and bank code
.include $ROOT/benches/static_code.inc

* the core's loop broken between its output and the feedback resistor, probe on the feedback side
xcore rf_in out fb b3 b2 b1 b0 fast vbp_core rep vdd 0 alrim_core
vprobe fb out dc 0 ac {loop_vac}
iprobe 0 fb dc 0 ac {loop_iac}
* the replica servo broken at its output, where vbp leaves the bias for the core: both of its paths,
* through the replica to rep and through the inverter to out, pass there; probe on the core's side
vservo vbp_core vbp dc 0 ac {servo_vac}
iservo 0 vbp_core dc 0 ac {servo_iac}
xbias iref_pin cal_en asleep fast out rep vbp vbn ib_det ib_cmp0 ib_cmp1 vdd 0 alrim_bias
xbuffer out rf_out vbn asleep vdd 0 alrim_buffer
cload rf_out 0 200f
xdetector rf_out det cal_en ib_det vdd 0 alrim_detector

.control
* runs 0 to 15 are the core's loop at each code, run 16 the servo at the reset code
let loop_worst = 360
let servo_worst = 360
let undecided = 0
let run = 0
while run < 17
  if run < 16
    let code = run
    set probe = loop
    set source = vprobe
    set driven = out
    set injected = fb
  else
    let code = 8
    set probe = servo
    set source = vservo
    set driven = vbp
    set injected = vbp_core
  end
  alterparam code = $&code
  alterparam {$probe}_vac = 1
  alterparam {$probe}_iac = 0
  reset
  ac dec 40 1 1e11
  set voltage_run = $curplot
  alterparam {$probe}_vac = 0
  alterparam {$probe}_iac = 1
  reset
  ac dec 40 1 1e11
  alterparam {$probe}_iac = 0

  * middlebrook's double injection: return ratio = (tv ti - 1)/(tv + ti + 2)
  let ia = i({$source})
  let ti = ia/(1 - ia)
  let tv = -{$voltage_run}.v({$driven})/{$voltage_run}.v({$injected})
  let ratio = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(ratio)
  let phase = 180/pi*cph(ratio)

  * a negative loop's return ratio is positive and real at DC, so the phase of each crossing is
  * read from 0 degrees; the sweep's first point at 1 Hz stands for DC, and a loop that starts
  * more than 1 degree away from 0 there is not decided
  let dc_gain = mag[0]
  let dc_phase = phase[0]
  if run eq 16
    let servo_dc_gain_db = dc_gain
  end
  if abs(dc_phase) > 1
    echo stab: $probe at code $&code starts at $&dc_phase degrees at 1 Hz and is not a negative loop
    let undecided = undecided + 1
  end

  * every unity crossing counts, the coil can add more than one
  let crossings = 0
  let n = length(mag)
  let k = 1
  while k < n
    if mag[k-1] >= 0
      if mag[k] < 0
        let x = mag[k-1]/(mag[k-1] - mag[k])
        let phase_x = phase[k-1] + x*(phase[k] - phase[k-1])
        let margin = 180 - abs(phase_x)
        let crossings = crossings + 1
        if run < 16
          if margin < loop_worst
            let loop_worst = margin
          end
        else
          if margin < servo_worst
            let servo_worst = margin
            let servo_unity_mhz = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^x/1e6
          end
        end
      end
    end
    let k = k + 1
  end
  if crossings eq 0
    echo stab: $probe at code $&code has no unity crossing up to 100 GHz
    let undecided = undecided + 1
  end
  echo $probe code $&code: return ratio $&dc_gain dB and $&dc_phase degrees at 1 Hz with $&crossings unity crossings
  let run = run + 1
end

* a loop not decided prints no figure, so its row fails
if undecided eq 0
  echo pm_deg = $&loop_worst
  print servo_dc_gain_db
  print servo_unity_mhz
  echo servo_pm_deg = $&servo_worst
end
.endc
.end
