* alrim_logic: alrim_cal under d_cosim, between kit buffers
*
* Each deck defines the d_cosim model alrim_cal_cosim. The product's line is
* src/spice/alrim_cal_cosim.model, and a deck that points the model at
* alrim_cal_sweep.vvp instead must keep its delay of 200 ps, because the
* d_cosim default of 1 ns is five times the flip-flop's clock-to-output.
*
* The d_cosim vectors list the most significant bit first:
*   din  = {gain_lo, sleep, worse, better, rst_n, clk}
*   dout = {lo, asleep, done, cal_en, fast, track, strobe, b3, b2, b1, b0}
* alrim_cal_sweep.vvp has the same vectors and shows first and last on b
* for two cycles each after done.

.subckt alrim_logic clk rst_n sleep gain_lo better worse b3 b2 b1 b0 strobe track fast cal_en done asleep lo vddd vss

* pins
xclk clk_in clk vddd vss sg13g2_buf_1
xrst rst_in rst_n vddd vss sg13g2_buf_1
xsleep sleep_in sleep vddd vss sg13g2_buf_1
xgain_lo gain_lo_in gain_lo vddd vss sg13g2_buf_1

* into the logic
* One threshold, because an input between in_low and in_high reads as x, and
* 0 to x to 1 is two rising edges to the logic. The buffers carry the delay.
ain [%vd(clk_in vss) %vd(rst_in vss) %vd(sleep_in vss) %vd(gain_lo_in vss) %vd(better vss) %vd(worse vss)]
+ [clk_d rst_d sleep_d gain_lo_d better_d worse_d] alrim_logic_in
.model alrim_logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

alogic [gain_lo_d sleep_d worse_d better_d rst_d clk_d]
+ [lo_d asleep_d done_d cal_en_d fast_d track_d strobe_d b3_d b2_d b1_d b0_d] alrim_cal_cosim

* out of the logic
aout [lo_d asleep_d done_d cal_en_d fast_d track_d strobe_d b3_d b2_d b1_d b0_d]
+ [%vd(lo_q vss) %vd(asleep_q vss) %vd(done_q vss) %vd(cal_en_q vss) %vd(fast_q vss)
+ %vd(track_q vss) %vd(strobe_q vss) %vd(b3_q vss) %vd(b2_q vss) %vd(b1_q vss) %vd(b0_q vss)]
+ alrim_logic_out
.model alrim_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p

* drivers into the analog blocks
xb3 b3 b3_q vddd vss sg13g2_buf_2
xb2 b2 b2_q vddd vss sg13g2_buf_2
xb1 b1 b1_q vddd vss sg13g2_buf_2
xb0 b0 b0_q vddd vss sg13g2_buf_2
xstrobe strobe strobe_q vddd vss sg13g2_buf_2
xtrack track track_q vddd vss sg13g2_buf_2
xfast fast fast_q vddd vss sg13g2_buf_2
xcal_en cal_en cal_en_q vddd vss sg13g2_buf_2
xasleep asleep asleep_q vddd vss sg13g2_buf_2
xlo lo lo_q vddd vss sg13g2_buf_2

* pin
xdone done done_q vddd vss sg13g2_buf_1

.ends alrim_logic
