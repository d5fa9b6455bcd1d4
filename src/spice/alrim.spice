* alrim: the LNA, its calibration blocks and the calibration logic

.include alrim_lna.spice
.include alrim_logic.spice

.subckt alrim rf_in rf_out iref clk rst_n sleep gain_lo done code3 code2 code1 code0 vdd vss vddd
* the code pins are the bank's own drive lines
xlna rf_in rf_out iref code3 code2 code1 code0 fast cal_en asleep ib_det ib_cmp0 ib_cmp1 vdd vss alrim_lna
xdetector rf_out det cal_en ib_det vdd vss alrim_detector
xtrackhold det track hold vdd vss alrim_trackhold

* better: det above hold; worse: hold above det
xbetter det hold strobe cal_en ib_cmp0 better vdd vss alrim_comparator
xworse hold det strobe cal_en ib_cmp1 worse vdd vss alrim_comparator

* lo drives no device, because the core has no low-gain divider yet
xlogic clk rst_n sleep gain_lo better worse code3 code2 code1 code0 strobe track fast cal_en done asleep lo vddd vss alrim_logic
.ends alrim
