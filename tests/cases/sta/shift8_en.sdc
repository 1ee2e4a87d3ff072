# constraints of tests/cases/shift8_en.v mapped by tests/yosys/map_shift8_en.tcl; times in ns, capacitances in pF
# (the sky130_fd_sc_hd Liberty units)
# the slews at the registers: clk 0.10 ns at every CLK, din and en 0.25 ns, each Q near 0.17 ns into the next D (Q
# loads that D and its port, 0.022 pF); all inside the 0.01, 0.5, 1.5 ns grids of the D and DE setup_rising tables,
# and 0.022 pF inside the total_output_net_capacitance grid of Q
create_clock -name clk -period 10.0 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.10 [get_ports clk]
set_input_transition 0.25 [all_inputs -no_clocks]
set_input_delay -clock clk -max 2.0 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.4 [all_inputs -no_clocks]
set_output_delay -clock clk -max 1.5 [all_outputs]
set_output_delay -clock clk -min 0.3 [all_outputs]
set_load 0.020 [all_outputs]
