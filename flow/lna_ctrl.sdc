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

# PD is asynchronous too, asserted at any time and released by the SoC's power control.
# It clears the flops directly and drives the clock gate's enable, so it is given the
# same budget: recovery and removal at the flops, and the gate's setup and hold, are then
# timed as for RST_N rather than left out.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports pd]
set_input_delay -clock clk -min 0.0 [get_ports pd]

# PD also stops CLK at the IP's input through the AND clock_stop, ahead of the latch-based
# clock_gate. STA infers a clock-gating check on that AND, which would hold PD still while CLK
# is high. PD may move at any phase there: rising, it cuts a pulse short while it resets every
# flop; falling, clock_gate's enable follows two gates later, so its latch closes on the old
# enable and the gated clock waits for the next full pulse. That one check is not timed; PD's
# path to clock_gate's enable keeps its setup and hold check above.
set_false_path -through [get_pins clock_stop/B]

# The flop that records whether PD or RST_N was released last is clocked by RST_N's
# rising edge, which is no clock here, so its output is not timed. The synchroniser reads
# it no earlier than the second CLK edge after it can change.

# CORE_ON and BYP_ON drive the analog switch drivers beside the logic, which need
# only a settled level, so a fifth of the period covers the wire and their input.
set_output_delay -clock clk -max [expr {$clk_period / 5}] [get_ports {core_on byp_on}]
set_output_delay -clock clk -min 0.0 [get_ports {core_on byp_on}]

# READY is read by the SoC's logic on CLK, which is given half the period.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
