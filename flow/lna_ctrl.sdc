current_design lna_ctrl

# 40 MHz reference
set clk_period 25.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pin drive and a 10 fF load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# EN and GAIN_SEL come from the SoC at any phase of CLK and each lands on the first
# flop of a two-stage synchroniser, so the delays only keep that wire short. Half a
# period is left to the SoC's side, and the minimum keeps a hold check at the flop.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {en gain_sel}]
set_input_delay -clock clk -min 0.0 [get_ports {en gain_sel}]

# RST_N is asserted at any time and released from the SoC's reset logic. It clears
# the reset and pin synchronisers directly, so recovery and removal are held with the
# same budget as the other pins.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# CORE_ON and BYP_ON drive the analog switch drivers beside the logic, which need
# only a settled level, so a fifth of the period covers the wire and their input.
set_output_delay -clock clk -max [expr {$clk_period / 5}] [get_ports {core_on byp_on}]
set_output_delay -clock clk -min 0.0 [get_ports {core_on byp_on}]

# READY is read by the SoC's logic on CLK, which is given half the period.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
