# tdc_enc constraints: the 40 MHz conversion clock and the arbiters' timing (architecture, timing table).
current_design tdc_enc

set clk_period 25.0                          ;# 40 MS/s
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]   ;# jitter and margin of the reference, 0.4% of the period

# q settles by T + 6 ns (T <= 0.42 ns) after the conversion starts, and clk rises 12.5 ns after the start:
# q arrives 6.1 ns before the edge, 18.9 ns after the one before it. q changes again no earlier than the
# next start, 12.5 ns after the edge; these constraints take no credit for that and hold q for 0 ns.
set q_ports [get_ports {q[*]}]
set_input_delay -clock clk -max 18.9 $q_ports
set_input_delay -clock clk -min 0.0 $q_ports
# The arbiters' output stage drives each q through the kit's sg13g2_buf_1 (architecture, enc row).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $q_ports

# rst_n is asynchronous: it clears the register without the clock, and its release is timed (recovery and
# removal) against clk as an input of the same clock, with the stock 20% budget.
set_input_delay -clock clk [expr 0.2 * $clk_period] [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rst_n]

# code goes to the PLL's loop filter on the same clock: the stock 20% budget outside, and a 10 fF load.
set_output_delay -clock clk [expr 0.2 * $clk_period] [get_ports {code[*]}]
set_load 0.010 [get_ports {code[*]}]

# The specification's 5% derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
