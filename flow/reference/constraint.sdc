# Constraints of a synthesised reference adder. The adder is combinational: a virtual clock times every
# path from an input to an output, with no delay outside the block. Its period, 1.5 ns, is the settling
# delay of our exact column at tt after extraction (column bench, runs at e80a0d9), so the reference is
# synthesised to meet the delay that our exact column meets.
set period 1.5
create_clock -name vclk -period $period
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# Every input is driven by the kit's buf_4 and every output drives 5 fF (0.005 pF), as in the column bench
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
