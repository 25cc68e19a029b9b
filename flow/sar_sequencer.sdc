# sequencer at 16 MHz

create_clock -name clk -period 62.5 [get_ports clk]

# Every register of the sequencer samples on the falling edge, while the comparator fires on the
# rising edge. comp gets an input delay of 10 ns from that edge, which the comparator bench meets with
# VBN from an ideal 5 uA source (row comparator_decision). The bias cell's own, lower current at
# ss_cold makes the decision slower than that, but still within the half cycle before the falling
# edge. The other synchronous inputs get the same budget.
set_input_delay 10 -clock clk [get_ports {comp override_en override_code[*] compare_en}]

# Outputs leave on the falling edge and the array and trim DAC must settle in the low half before
# the next comparison. We give the analog 25 ns of that half cycle and the logic 6.25 ns.
set_output_delay 25 -clock clk [all_outputs]

# rst_n and pd are asynchronous and pass through the sequencer's own synchronisers
set_false_path -from [get_ports {rst_n pd}]

# analog loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
