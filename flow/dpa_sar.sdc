# CLOCKS
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]

# valid is cal_clk gated by cmp_en outside the block. It rises 10 to 30 ns
# after clk and falls with it. The waveform holds the earliest rise, and the
# 20 ns spread is added as uncertainty on the crossings that a late rise makes
# worse.
create_clock -name valid -period $clk_period -waveform {10.0 62.5} [get_ports valid]
set_clock_uncertainty -setup 20.0 -from [get_clocks valid] -to [get_clocks clk]
set_clock_uncertainty -hold 20.0 -from [get_clocks clk] -to [get_clocks valid]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# cmp settles between 1.0 ns (the dpa_comparator row's limit) and 3.39 ns
# (the largest lead measured, by the detector bench over its 40 mismatch
# samples with the comparator extracted) before the valid edge that takes
# it. An input delay counts from the valid edge before, so it is the period
# less the lead. A delay equal to the lead would leave about 124 ns
# of slack that means nothing.
set_input_delay -clock valid -max [expr {$clk_period - 1.0}] [get_ports cmp]
set_input_delay -clock valid -min [expr {$clk_period - 3.39}] [get_ports cmp]

# en is asynchronous to both clocks and clears every flop directly, so no
# path from it is timed.
set_false_path -from [get_ports en]

# OUTPUTS
# Each output drives one sg13g2_buf_1 (2.1 fF) through a few fF of wire. The
# 1 ns covers that buffer and the setup of the clock gate's latch behind
# cmp_en, and -0.3 ns the latch's hold. The DAC bits and done have no hold
# window.
set_load 0.005 [all_outputs]
set_output_delay -clock clk -max 1.0 [get_ports cmp_en]
set_output_delay -clock clk -min -0.3 [get_ports cmp_en]
set_output_delay -clock valid -max 1.0 [get_ports {sign mag[*] half done}]
set_output_delay -clock valid -min 0.0 [get_ports {sign mag[*] half done}]
