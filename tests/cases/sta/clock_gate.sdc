# constraints of tests/cases/sta/clock_gate.v; times in ns, capacitances in pF (the sky130_fd_sc_hd Liberty units)
# the slews at u_cg: clk 0.10 ns at CLK, r_en/Q into GATE alone near 0.03 ns; both inside the 0.01, 0.5, 1.5 ns
# grids of the GATE setup_rising and hold_rising tables
create_clock -name clk -period 10.0 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.10 [get_ports clk]
set_input_transition 0.25 [all_inputs -no_clocks]
set_input_delay -clock clk -max 2.0 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.4 [all_inputs -no_clocks]
set_output_delay -clock clk -max 1.5 [all_outputs]
set_output_delay -clock clk -min 0.3 [all_outputs]
set_load 0.020 [all_outputs]
