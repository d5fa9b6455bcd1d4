ALRIM comparator, trip points, kickback, delay and idle current

* supplies, with an ammeter for each comparator
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vbetter_supply vdd vdd_better 0
Vworse_supply vdd vdd_worse 0

* cal_en and strobe through kit buffers
Vcal cal_source 0 PWL(0 0 20n 0 20.1n {vddd} 5.2u {vddd} 5.2001u 0)
Rcal cal_source cal_drive 100
Xcal_buffer cal_en cal_drive vddd 0 sg13g2_buf_2
Vstrobe strobe_source 0 PULSE(0 {vddd} 300n 100p 100p 50n 150n)
Rstrobe strobe_source strobe_drive 100
Xstrobe_buffer strobe strobe_drive vddd 0 sg13g2_buf_2

* the bias block itself, fed the bench reference
iref_bench vdd iref 10u
rref_bench vdd iref 10meg
* no core here, so the replica servo's inputs are grounded
xbias iref cal_en 0 0 0 0 vbp vbn ib_det ib_better ib_worse vdd 0 alrim_bias

* det steps by 0.5 mV every 150 ns, from -8 mV to +8 mV about the common mode,
* while hold is being refreshed, because a det step pulls the floating hold
* through the input pairs
Vcommon common 0 DC 0.3
Vdet det_source common PWL(
+ 0 -8m 375n -8m 376n -7.5m 525n -7.5m 526n -7m 675n -7m 676n -6.5m 825n -6.5m 826n -6m 975n
+ -6m 976n -5.5m 1125n -5.5m 1126n -5m 1275n -5m 1276n -4.5m 1425n -4.5m 1426n -4m 1575n -4m
+ 1576n -3.5m 1725n -3.5m 1726n -3m 1875n -3m 1876n -2.5m 2025n -2.5m 2026n -2m 2175n -2m
+ 2176n -1.5m 2325n -1.5m 2326n -1m 2475n -1m 2476n -0.5m 2625n -0.5m 2626n 0m 2775n 0m
+ 2776n 0.5m 2925n 0.5m 2926n 1m 3075n 1m 3076n 1.5m 3225n 1.5m 3226n 2m 3375n 2m 3376n 2.5m
+ 3525n 2.5m 3526n 3m 3675n 3m 3676n 3.5m 3825n 3.5m 3826n 4m 3975n 4m 3976n 4.5m 4125n 4.5m
+ 4126n 5m 4275n 5m 4276n 5.5m 4425n 5.5m 4426n 6m 4575n 6m 4576n 6.5m 4725n 6.5m 4726n 7m
+ 4875n 7m 4876n 7.5m 5025n 7.5m 5026n 8m)
Rdet det_source det 10k

* hold is refreshed to the common mode by alrim_trackhold between decisions and
* floats from 15 ns before each strobe until 20 ns after it falls
Vhold hold_source common 0
Rhold hold_source hold_input 10k
Vtrack track_source 0 PULSE(0 {vddd} 220n 100p 100p 64n 150n)
Rtrack track_source track_drive 100
Xtrack_buffer track track_drive vddd 0 sg13g2_buf_2
Xtrackhold hold_input track hold vdd 0 alrim_trackhold

* the two decisions, as at the top level
Xbetter det hold strobe cal_en ib_better better vdd_better 0 alrim_comparator
Xworse hold det strobe cal_en ib_worse worse vdd_worse 0 alrim_comparator

* logic inputs
Cbetter_wire better 0 5f
Cworse_wire worse 0 5f
Abetter_bridge [better] [better_logic] logic_input
Aworse_bridge [worse] [worse_logic] logic_input
.model logic_input adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)

.control
set num_threads=1
save v(vdd) v(hold) v(strobe) v(better) v(worse) i(vbetter_supply) i(vworse_supply)

foreach common 0.3 0.15 0.45
  alter vcommon dc = $common
  tran 0.1n 5.55u
  echo common mode $common V
  let half = 0.5 * v(vdd)[0]

  * decisions read 25 ns after each rising strobe
  let better_high = vector(33)
  let worse_high = vector(33)
  let step = 0
  while step lt 33
    let sample_time = 325e-9 + step * 150e-9
    meas tran better_sample find v(better) at=$&sample_time
    meas tran worse_sample find v(worse) at=$&sample_time
    let better_high[step] = better_sample gt half
    let worse_high[step] = worse_sample gt half
    let step = step + 1
  end

  * first step where better is high, last step where worse is high
  * The first strobe comes 280 ns after cal_en, before the bias has settled
  * at the slow corners, so its decision is not read.
  let better_step = -1
  let worse_step = -1
  let step = 1
  while step lt 33
    if better_step lt 0
      if better_high[step] gt 0
        let better_step = step
      end
    end
    if worse_high[step] gt 0
      let worse_step = step
    end
    let step = step + 1
  end
  let trip_better = 99
  let trip_worse = 99
  if better_step ge 0
    let trip_better = -8 + 0.5 * better_step
  end
  if worse_step ge 0
    let trip_worse = 8 - 0.5 * worse_step
  end

  * decisions out of order with the sweep
  let reversals = 0
  let step = 1
  while step lt 33
    if (step ge better_step) ne (better_high[step] gt 0)
      let reversals = reversals + 1
    end
    if (step le worse_step) ne (worse_high[step] gt 0)
      let reversals = reversals + 1
    end
    let step = step + 1
  end

  * strobe to out where each output changes
  let delay = 0
  if better_step gt 0
    let edge_time = 295e-9 + better_step * 150e-9
    meas tran better_delay trig v(strobe) val=$&half rise=1 td=$&edge_time targ v(better) val=$&half rise=1 td=$&edge_time
    let delay = better_delay
  end
  if worse_step ge 0
    if worse_step lt 32
      let edge_time = 295e-9 + (worse_step + 1) * 150e-9
      meas tran worse_delay trig v(strobe) val=$&half rise=1 td=$&edge_time targ v(worse) val=$&half fall=1 td=$&edge_time
      if worse_delay gt delay
        let delay = worse_delay
      end
    end
  end

  * hold after each strobe edge, settled and at its peak
  let kick = 0
  let kick_peak = 0
  let edge = 0
  while edge lt 66
    let falling = edge - 2 * floor(edge / 2)
    let edge_time = 300e-9 + floor(edge / 2) * 150e-9 + 50e-9 * falling
    let before_time = edge_time - 0.5e-9
    let end_time = edge_time + 45e-9 - 27e-9 * falling
    meas tran hold_before find v(hold) at=$&before_time
    meas tran hold_after find v(hold) at=$&end_time
    meas tran hold_max max v(hold) from=$&edge_time to=$&end_time
    meas tran hold_min min v(hold) from=$&edge_time to=$&end_time
    if abs(hold_after - hold_before) gt kick
      let kick = abs(hold_after - hold_before)
    end
    if abs(hold_max - hold_before) gt kick_peak
      let kick_peak = abs(hold_max - hold_before)
    end
    if abs(hold_min - hold_before) gt kick_peak
      let kick_peak = abs(hold_min - hold_before)
    end
    let edge = edge + 1
  end

  * supply current of each comparator with cal_en low
  meas tran better_off avg i(vbetter_supply) from=5.47u to=5.54u
  meas tran worse_off avg i(vworse_supply) from=5.47u to=5.54u
  let off = better_off
  if worse_off gt off
    let off = worse_off
  end
  meas tran on_current avg i(vbetter_supply) from=5.01u to=5.09u

  echo trip_better_mv = $&trip_better
  echo trip_worse_mv = $&trip_worse
  echo reversals = $&reversals
  let kick_mv = 1000 * kick
  let kick_peak_mv = 1000 * kick_peak
  let delay_ns = 1e9 * delay
  let off_ua = 1e6 * off
  let on_ua = 1e6 * on_current
  print kick_mv kick_peak_mv delay_ns off_ua on_ua
  destroy all
end
.endc

.end
