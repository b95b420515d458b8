current_design ridcav_trim

# 4 MS/s is a 250 ns period; 100 ns leaves a factor of 2.5 over it.
create_clock -name clk -period 100 [get_ports clk]

# The logic reads cmp at CLK falling. cmp comes from the comparator's SR latch after CLK
# rises, the other inputs from the tester, so every input is budgeted from the rising edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_input_delay -clock clk -max 20 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0 [all_inputs -no_clocks]

# CODE, TRIM and DONE drive the CR array's switch gates (20 fF)
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 20 [get_ports done]
set_output_delay -clock clk -min 0 [get_ports done]

# CODE and TRIM must settle before phase 2 starts, which the phases bench holds at no
# less than 8 ns after CLK falls. We model that start as the falling edge of a virtual
# clock, CLK delayed by 8 ns, so that a path launched at either CLK edge is captured at
# the next phase 2. The 2 ns margin covers the array's input inverters and the wiring
# from the logic to the array.
set phase2_start 8.0
set phase2_margin 2.0
set period [get_property [get_clocks clk] period]
create_clock -name phase2 -period $period -waveform [list $phase2_start [expr {$period / 2 + $phase2_start}]]
set_output_delay -clock phase2 -clock_fall -max $phase2_margin [get_ports {code[*] trim}]
set_output_delay -clock phase2 -clock_fall -min 0 [get_ports {code[*] trim}]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
