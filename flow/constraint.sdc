# Timing of the gain decoder. Its inputs G1 G0 are static pins that the implant sets once, so
# nothing clocks them; a virtual clock (no port) only bounds every input-to-output path with a
# setup and a hold check. The pins need nowhere near 100 ns: a code is set once and stage 2 then
# settles for milliseconds. The period is still some 200 times the decoder's two gate delays
# (about 0.5 ns at the slow corner), so a miss means a broken netlist, not a tight design.
current_design gain_decoder

set clk_period 100.0
create_clock -name vclk -period $clk_period

# Inputs arrive, and outputs must be ready, 20% of the period from the virtual edge (max); the
# min delays of 0 make the hold check ask for any positive input-to-output delay.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay  -max $io_delay -clock vclk [all_inputs]
set_input_delay  -min 0.0       -clock vclk [all_inputs]
set_output_delay -max $io_delay -clock vclk [all_outputs]
set_output_delay -min 0.0       -clock vclk [all_outputs]

# Pins: a kit buffer drives each input; each output drives transmission-gate gates (some 10 fF).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The 5% derate of sign-off, in the timing that judges slack.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
