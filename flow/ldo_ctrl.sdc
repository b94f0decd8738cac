# ldo_ctrl at 50 MHz. Comparator figures: cmp_offset, schematic, nominal, +/-8 mV steps and the
# slow flip (signoff sim ... cmp_offset --corner ff_cold and --corner ss_hot); SEL times: the
# clock buffer's second evaluation (design notes, "The loop model and the keeper").
current_design ldo_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads: the clock buffer's last stage, the comparator's output buffers, each unit's
# cell driver and its wire (about 23 fF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.023 [all_outputs]

# UP, from CLK at this block's pin: 0.63 ns at ff_cold (8 mV of overdrive), 2.00 ns at ss_hot at
# the slow flip (1.70 ns at 8 mV). It is captured on CLK falling (design review R1).
set_input_delay -clock clk -min 0.5 [get_ports up]
set_input_delay -clock clk -max 2.5 [get_ports up]

# UP2: SEL 3.3 ns (ff_cold) to 6.2 ns (ss_hot) after CLK, then the same comparator delay
set_input_delay -clock clk -min 3.8 [get_ports up2]
set_input_delay -clock clk -max 8.5 [get_ports up2]

# RST_N, KEEP, INIT, FINE_INIT: the reset and straps of the always-on domain, given a quarter
# period for setup and recovery, so that paths into the falling-edge flops keep half of theirs
set static_inputs [get_ports {rst_n keep init[*] fine_init[*]}]
set_input_delay -clock clk -min 0.0 $static_inputs
set_input_delay -clock clk -max [expr {$clk_period / 4}] $static_inputs
# No hold or removal check on them: INIT and FINE_INIT are read only while the reset loads them,
# KEEP changes with the mode alone, and RST_N is released through a two-flop synchroniser. The
# register and the keeper's word, which RST_N clears directly, load INIT and FINE_INIT on both of
# the synchroniser's edges, so an edge that misses their recovery is followed by one that loads.
set_false_path -hold -from $static_inputs

# THERM, QUARTER, FINE settle within 3 ns of CLK rising, before the earliest second evaluation
# (3.3 ns, ff_cold); EV2 is launched on CLK falling and settles 2 ns before the next rise
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max [expr {$clk_period - 3.0}] [get_ports {therm[*] quarter[*] fine[*]}]
set_output_delay -clock clk -max 2.0 [get_ports ev2]
