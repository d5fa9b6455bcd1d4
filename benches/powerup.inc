* power-up stimulus around alrim: supply ramp, tone, clock, reset, loads

* supplies ramp together, 90 percent at 90 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})

* -30 dBm at 403.5 MHz from 50 ohm, then the off-chip coil
vsrc src 0 sin(0 20m 403.5e6)
rsrc src ant 50
lext ant coil 109n
rext coil rf_in 9.2
.include $ROOT/benches/pad.inc

* reference ramped with the supply, as the microcontroller's is, then the clock, and reset
* released 100 ns after 90 percent, pulsed again at reset_again
iref vdd iref_pin pwl(0 0 100n 10u)
rref vdd iref_pin 10meg
vclk clk_src 0 pulse(0 {vddd} 0 200p 200p 24.8n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 190n 0 190.2n {vddd} {reset_again} {vddd} {reset_again+0.2n} 0 {reset_again+100n} 0 {reset_again+100.2n} {vddd})
rrst rst_src rst_n 50

* sleep from the microcontroller, high from the start when sleep_start is 1 and low from sleep_fall;
* normal gain throughout
.param sleep_start=0 sleep_fall=1
vsleep sleep_src 0 pwl(0 {vddd*sleep_start} {sleep_fall} {vddd*sleep_start} {sleep_fall+0.2n} 0)
rsleep sleep_src sleep 50
vgain gain_src 0 0
rgain gain_src gain_lo 50

xdut rf_in rf_out iref_pin clk rst_n sleep gain_lo done code3 code2 code1 code0 vdd 0 vddd alrim
cload rf_out 0 200f
cdone done 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
