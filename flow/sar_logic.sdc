current_design sar_logic

set clk_period 71.4
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The track_bottom latch is transparent while drive is low, from the rising edge of
# cycle 0 to that of cycle 4 of the 14-cycle conversion. Its enable gets a clock of
# that shape (high from edge 9 to edge 29 of clk), so that the latch is timed as one,
# with the path from clk through the drive flop as its source latency.
set latch_enable [get_pins -hierarchical track_bottom*/GATE_N]
create_generated_clock -name drive_gate -source [get_ports clk] -edges {9 29 37} $latch_enable

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_8 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_nand2_1 [get_ports comp]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# rst_n comes from a flop on the rising edge of clk elsewhere on the chip. Its
# release is timed (recovery and removal) at every flop, the negative-edge ones too.
set_input_delay -clock clk -max 10.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# comp comes from the comparator's set-reset latch, which resolves after comp_clk
# rises on the falling edge of clk: 2 ns of comp_clk insertion, the 15 ns decision
# limit and wire. The latch holds it until the next falling edge.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# Every output, comp_clk too, must reach the macro's edge within 5 ns of the clock
# edge that launches it. Outputs start on both edges (comp_clk on the falling one),
# so the delay is given against both.
set output_budget 5.0
set clocked [get_ports {track_p track_n lift_p lift_n drive comp_clk dp[*] dn[*] data[*] valid}]
set latched [get_ports track_bottom]
set_output_delay -clock clk -max [expr {$clk_period / 2 - $output_budget}] $clocked
set_output_delay -clock clk -max [expr {$clk_period / 2 - $output_budget}] -clock_fall -add_delay $clocked
set_output_delay -clock clk -min 0.0 -add_delay $clocked
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay $clocked

# The timer starts track_bottom at the latch's opening edge (cycle 0) and adds the
# time that D borrows. D last changes on the falling edge of cycle 3, and the bottom
# switches must be open before drive enables the drivers at cycle 4, so the check is
# moved to the rising edge of cycle 4. Hold stays at the opening edge. The latch's
# output never changes at that edge, since D is low through cycles 13 and 0 up to
# the falling edge, so the looser check on the enable path costs nothing.
set_output_delay -clock clk -max [expr {$clk_period / 2 - $output_budget}] $latched
set_output_delay -clock clk -min 0.0 -add_delay $latched
set_multicycle_path -setup 4 -from [get_clocks drive_gate] -to $latched
set_multicycle_path -hold -end 3 -from [get_clocks drive_gate] -to $latched
