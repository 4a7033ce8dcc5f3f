# rowramp_trim: tester mode on tck, and the product's clockless path to the trim code.
# Read by the ORFS flow (flow/config.mk) and by flow/run.py's timing of the routed design, one corner at a time.
current_design rowramp_trim

# Tester clock, 100 MHz; absent in the product.
create_clock -name tck -period 10.0 [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# 5% on-chip variation, early and late, on cells and nets: in the flow's repairs and in the timing that is judged.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a 4x buffer (the tester's pad drivers are outside the block), 10 fF on each output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Tester inputs, launched on tck: up to 3 ns of tester skew and board delay, held at least 0.5 ns after the edge.
# rst_n is among them: the tester releases it on tck, so its recovery and removal at the registers are timed.
set tester_in [get_ports {start measure code_in[*] rst_n test_mode}]
set_input_delay -clock tck -max 3.0 $tester_in
set_input_delay -clock tck -min 0.5 $tester_in

# Outputs read by the tester on tck: 3 ns of setup at the tester, no hold.
set_output_delay -clock tck -max 3.0 [all_outputs]
set_output_delay -clock tck -min 0.0 [all_outputs]

# dchg comes from the analog macro with no relation to tck, into a two-flop synchroniser. It gets an arrival on tck
# so that any path from it is timed; only the path into the synchroniser's first flop is cut. That flop must be the
# one endpoint dchg reaches: anything else stops the flow here.
set_input_delay -clock tck 0.0 [get_ports dchg]
set dchg_ends [get_fanout -from [get_ports dchg] -endpoints_only -flat]
if {[llength $dchg_ends] != 1} {
  error "rowramp_trim.sdc: dchg reaches [llength $dchg_ends] endpoints, not only the synchroniser's first flop"
}
set_false_path -from [get_ports dchg] -to $dchg_ends

# Product paths: with test_mode low, code follows nvm_code through a mux, with no clock at all. nvm_code is loaded by
# the SoC from its non-volatile memory at power-up and then held, and test_mode is held low, so code settles in
# nanoseconds against the microseconds the analog trim takes to act on it: there is no edge to time these against.
# They are cut to the code outputs only. nvm_code gets an arrival on tck so that any other path from it is timed,
# not dropped as unclocked; test_mode's other paths are tester paths and keep their input delay above.
set_input_delay -clock tck 0.0 [get_ports {nvm_code[*]}]
set_false_path -from [get_ports {nvm_code[*] test_mode}] -to [get_ports {code[*]}]
