# ---------------------------------------------------------------------------
# trim_search.sdc    tester clock, ports and derate of trim_search
# ---------------------------------------------------------------------------
current_design trim_search

set clock_period 10.0
set io_share     0.2

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
create_clock -name tester_clock -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks tester_clock]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# UV0 to UV3 come from the 500 MHz comparator clock into a two-flop
# synchroniser. They are given the same input budget as the tester's own
# inputs, which bounds the wire into the first stage.
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay  [expr {$clock_period * $io_share}] -clock tester_clock $inputs
set_output_delay [expr {$clock_period * $io_share}] -clock tester_clock [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95
