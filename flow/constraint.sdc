current_design ridcav_trim

# 4 MS/s is a 250 ns period; 100 ns leaves a factor of 2.5 over it.
create_clock -name clk -period 100 [get_ports clk]

# The logic reads cmp at CLK falling. cmp comes from the comparator's SR latch after CLK
# rises, the other inputs from the tester, so every input is budgeted from the rising edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_input_delay -clock clk -max 20 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0 [all_inputs -no_clocks]

# CODE, TRIM and DONE drive the CR array's switch gates (20 fF), which must settle before
# CLK rises and the converter's output is sampled
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
