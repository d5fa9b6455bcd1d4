alrim_logic under d_cosim from a supply ramp

.include "$ROOT/src/spice/alrim_cal_cosim.model"
.include "$ROOT/src/spice/alrim_logic.spice"

* supply, 90 percent at 100 ns
vddd vddd 0 pwl(0 0 10n 0 110n {vddd})
vss vss 0 0

* clock rises at 10 ns + k * 50 ns, reset released at 200 ns
vclk clk_source 0 pulse(0 {vddd} 10n 200p 200p 24.8n 50n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.2n {vddd})
rrst rst_source rst_n 50

* asleep and in low gain from power-up, woken at 3.62 us
vsleep sleep_source 0 pwl(0 0 10n 0 110n {vddd} 3.62u {vddd} 3.6202u 0)
rsleep sleep_source sleep 50
vgain_lo gain_lo_source 0 pwl(0 0 10n 0 110n {vddd})
rgain_lo gain_lo_source gain_lo 50

* comparators: codes 0 to 8 better, 9 and 10 level with hold, 11 on worse
* The first clock edge after release is at 210 ns, so the strobe of code k
* rises at 1110 ns + k * 150 ns. The latched outputs move 5 ns after it.
vbetter better_source 0 pwl(0 {vddd} 2465n {vddd} 2465.2n 0)
rbetter better_source better 50
vworse worse_source 0 pwl(0 0 2765n 0 2765.2n {vddd})
rworse worse_source worse 50

xlogic clk rst_n sleep gain_lo better worse b3 b2 b1 b0 strobe track fast cal_en done asleep lo vddd vss
+ alrim_logic

* next stages
cb3 b3 0 20f
cb2 b2 0 20f
cb1 b1 0 20f
cb0 b0 0 20f
cstrobe strobe 0 20f
ctrack track 0 20f
cfast fast 0 20f
ccal_en cal_en 0 20f
cdone done 0 20f
casleep asleep 0 20f
clo lo 0 20f

.tran 1n 4.4u
.save v(done) v(b3) v(b2) v(b1) v(b0) v(fast) v(asleep) v(lo)

* done counted from the supply at 90 percent; code from the bank lines at done and after the wake
* ngspice prints the CPU time itself, as "Total analysis time (seconds)".
.meas tran done_at when v(done)={vddd/2} rise=1
.meas tran done_us param='(done_at - 100n) * 1e6'
.meas tran bit3 find v(b3) at=3.45u
.meas tran bit2 find v(b2) at=3.45u
.meas tran bit1 find v(b1) at=3.45u
.meas tran bit0 find v(b0) at=3.45u
.meas tran code param='8 * (bit3 > vddd / 2) + 4 * (bit2 > vddd / 2) + 2 * (bit1 > vddd / 2) + (bit0 > vddd / 2)'
.meas tran woken_bit3 find v(b3) at=4.35u
.meas tran woken_bit2 find v(b2) at=4.35u
.meas tran woken_bit1 find v(b1) at=4.35u
.meas tran woken_bit0 find v(b0) at=4.35u
.meas tran woken_code param='8 * (woken_bit3 > vddd / 2) + 4 * (woken_bit2 > vddd / 2) + 2 * (woken_bit1 > vddd / 2) + (woken_bit0 > vddd / 2)'

* asleep and lo held low until done, then high; fast high for the wake's bias wait
.meas tran asleep_before_done max v(asleep) from=150n to=3.4u
.meas tran lo_before_done max v(lo) from=150n to=3.4u
.meas tran asleep_after_done find v(asleep) at=3.55u
.meas tran lo_after_done find v(lo) at=3.55u
.meas tran wake_at when v(asleep)={vddd/2} fall=1 td=3.5u
.meas tran wake_fast_start when v(fast)={vddd/2} rise=1 td=3.5u
.meas tran wake_fast_end when v(fast)={vddd/2} fall=1 td=3.5u
.meas tran wake_fast_ns param='(wake_fast_end - wake_fast_start) * 1e9'

.end
