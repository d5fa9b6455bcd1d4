ALRIM comparator on the real detector and track-and-hold

* supplies
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* tone at 403.5 MHz on 0.6 V behind 400 ohm and 200 fF in place of rf_out
* 79 mV peak while hold is tracked, then 21 steps of 0.4 percent from -4 to +4 percent
Vamplitude amplitude 0 PWL(
+ 0 0 20n 0 20.1n 79m 800n 79m 800.1n 75.84m 950n 75.84m 950.1n 76.156m 1100n 76.156m
+ 1100.1n 76.472m 1250n 76.472m 1250.1n 76.788m 1400n 76.788m 1400.1n 77.104m 1550n 77.104m
+ 1550.1n 77.42m 1700n 77.42m 1700.1n 77.736m 1850n 77.736m 1850.1n 78.052m 2000n 78.052m
+ 2000.1n 78.368m 2150n 78.368m 2150.1n 78.684m 2300n 78.684m 2300.1n 79m 2450n 79m 2450.1n
+ 79.316m 2600n 79.316m 2600.1n 79.632m 2750n 79.632m 2750.1n 79.948m 2900n 79.948m 2900.1n
+ 80.264m 3050n 80.264m 3050.1n 80.58m 3200n 80.58m 3200.1n 80.896m 3350n 80.896m 3350.1n
+ 81.212m 3500n 81.212m 3500.1n 81.528m 3650n 81.528m 3650.1n 81.844m 3800n 81.844m 3800.1n
+ 82.16m)
Btone tone 0 V=0.6+v(amplitude)*sin(2*pi*403.5e6*time)
Rsource tone rf 400
Csource rf 0 200f

* cal_en, strobe and track through kit buffers
Vcal cal_source 0 PWL(0 0 20n 0 20.1n {vddd})
Rcal cal_source cal_drive 100
Xcal_buffer cal_en cal_drive vddd 0 sg13g2_buf_2
Vstrobe strobe_source 0 PULSE(0 {vddd} 900n 100p 100p 50n 150n)
Rstrobe strobe_source strobe_drive 100
Xstrobe_buffer strobe strobe_drive vddd 0 sg13g2_buf_2
Vtrack track_source 0 PWL(0 0 500n 0 500.1n {vddd} 700n {vddd} 700.1n 0)
Rtrack track_source track_drive 100
Xtrack_buffer track track_drive vddd 0 sg13g2_buf_2

* bias sinks of alrim_bias, on with cal_en
Iref_bench vdd iref 10u
Rref_bench vdd iref 10meg
* no core here, so the replica servo's inputs are grounded
Xbias iref cal_en 0 0 0 0 vbp vbn ib_detector ib_better ib_worse vdd 0 alrim_bias

Xdetector rf det cal_en ib_detector vdd 0 alrim_detector
Xtrackhold det track hold vdd 0 alrim_trackhold
Xbetter det hold strobe cal_en ib_better better vdd 0 alrim_comparator
Xworse hold det strobe cal_en ib_worse worse vdd 0 alrim_comparator

* logic inputs
Cbetter_wire better 0 5f
Cworse_wire worse 0 5f
Abetter_bridge [better] [better_logic] logic_input
Aworse_bridge [worse] [worse_logic] logic_input
.model logic_input adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)

.control
set num_threads=1
save v(vdd) v(det) v(hold) v(better) v(worse)
tran 20p 4050n 0 50p
let half = 0.5 * v(vdd)[0]

* det minus hold over the 10 ns before each strobe, and the decisions 25 ns after it
let difference = vector(21)
let better_high = vector(21)
let worse_high = vector(21)
let step = 0
while step lt 21
  let strobe_time = 900e-9 + step * 150e-9
  let start_time = strobe_time - 10e-9
  let sample_time = strobe_time + 25e-9
  meas tran det_level avg v(det) from=$&start_time to=$&strobe_time
  meas tran hold_level avg v(hold) from=$&start_time to=$&strobe_time
  meas tran better_sample find v(better) at=$&sample_time
  meas tran worse_sample find v(worse) at=$&sample_time
  let difference[step] = 1000 * (det_level - hold_level)
  let better_high[step] = better_sample gt half
  let worse_high[step] = worse_sample gt half
  let shown = difference[step]
  let shown_better = better_high[step]
  let shown_worse = worse_high[step]
  echo step $&step det minus hold $&shown mV better $&shown_better worse $&shown_worse
  let step = step + 1
end

* smallest difference that each output calls, halfway to the step below it
let trip_better = 99
let trip_worse = 99
let step = 1
while step lt 21
  if better_high[step] gt 0
    if better_high[step - 1] lt 1
      if trip_better gt 98
        let trip_better = (difference[step] + difference[step - 1]) / 2
      end
    end
  end
  let step = step + 1
end
let step = 21 - 2
while step ge 0
  if worse_high[step] gt 0
    if worse_high[step + 1] lt 1
      if trip_worse gt 98
        let trip_worse = -(difference[step] + difference[step + 1]) / 2
      end
    end
  end
  let step = step - 1
end
let step_mv = (difference[21 - 1] - difference[0]) / 20
echo trip_better_mv = $&trip_better
echo trip_worse_mv = $&trip_worse
echo step_mv = $&step_mv
.endc

.end
