current_design alrim_cal

# clock
create_clock -name clk -period 50 [get_ports clk]

# derate
# OpenSTA refuses -early and -late in one command (STA-0110), so each gets its own.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# clk, rst_n, sleep and gain_lo arrive through sg13g2_buf_1, and the comparator's SR latches
# are taken as equally strong. Every output drives an sg13g2_buf_2 (2.5 fF)
# into the analog blocks, taken here with its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decisions
# better and worse follow a strobe that leaves at the rising edge, and the
# comparator decides 6 to 15 ns later. Both are captured at the falling edge
# at 25 ns, so the latest arrival is taken as 20 ns and the earliest as 5 ns.
set_input_delay -clock clk -max 20 [get_ports {better worse}]
set_input_delay -clock clk -min 5 [get_ports {better worse}]

# controls into the analog
# The analog blocks act on these as levels and capture none of them. The
# kit buffer and the switches behind it are given 10 ns of every cycle.
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# reset
# rst_n is released by the bench with no relation to clk. On the first edge
# after the release only cal_en, b and the synchronizers' first stages move,
# and a flip-flop that sees it one cycle late costs one cycle, so the release
# is not timed against clk.
set_false_path -from [get_ports rst_n]

# modes
# sleep and gain_lo come from the microcontroller's clock and pass two
# flip-flops before any other logic, so the crossing is not timed. A virtual
# clock in its own asynchronous group is used instead of a false path, which
# would leave the first flip-flops as unconstrained endpoints. Its period has
# no effect.
create_clock -name mcu_clk -period 50
set_input_delay -clock mcu_clk 0 [get_ports {sleep gain_lo}]
set_clock_groups -asynchronous -group clk -group mcu_clk
