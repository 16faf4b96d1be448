# Blat block gate constraints. Every number here is stated in block/spec.yaml and
# tests/test_block_spec.py checks the two agree (also against the SDC ORFS writes per stage).
# Units follow the Liberty files: ns, pF.
current_design blat_block

set clk_period 5.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks core_clock]

set_input_delay 1.0 -clock core_clock [all_inputs -no_clocks]
set_output_delay 1.0 -clock core_clock [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# OCV derates: launch/capture paths slower (late) and faster (early) by 5 %.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_transition 1.0 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 8 [current_design]
