# cacsync_seq constraints

# clock, 12.8 MHz
set clk_period 78.125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

set_input_transition 0.2 [all_inputs]

# RST_N is released on CLK's falling edge, half a period ahead of the rising edge that
# counts, so its recovery and removal are timed against that falling edge.
set_input_delay 0 -clock clk -clock_fall [get_ports rst_n]

# Each line drives one clkdrv input. Its level shifter draws about 100 fF worth of charge
# on a falling edge, and the line must reach mid-swing within 1 ns of the CLK edge, which
# is the sequencer's share of the CLK-to-sampling budget.
set_load 0.1 [get_ports ph*]
set_output_delay -max [expr {$clk_period - 1.0}] -clock clk [get_ports ph*]
set_output_delay -min 0 -clock clk [get_ports ph*]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
