# =============================================================================
# riotherm_logic.sdc  Clocks, ports and derate of the conversion logic
# =============================================================================

current_design riotherm_logic

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

set clock_period  1000.0
set ring_period     20.0
set port_delay    [expr {0.2 * $clock_period}]
set port_load        0.010

create_clock -name clk  -period $clock_period [get_ports clk]

# Both rings are timed at 50 MHz, well above the 16 MHz at which a 32-cycle
# count already faults, so every count that the logic must take is covered.
create_clock -name ring        -period $ring_period [get_ports ring]
create_clock -name ring_remote -period $ring_period [get_ports ring_remote]

# Crossings
# The acknowledges, the alarms, their echoes and the resets cross through
# two-flop synchronisers. The clk domain reads a ring count, and releases the
# counters' clear, only while that counter's enable is low and its value held.
# The two rings never meet in one register.
set_clock_groups -asynchronous \
    -group [get_clocks clk] \
    -group [get_clocks ring] \
    -group [get_clocks ring_remote]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

# rst_n is judged against clk like every other input.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay  $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]
set_load         $port_load  [all_outputs]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
