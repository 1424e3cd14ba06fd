# ---------------------------------------------------------------------------
# nip_seq.sdc   timing constraints of the self-test sequencer
# ---------------------------------------------------------------------------

current_design nip_seq

# Tester clock
set period 100.0
create_clock -name clock -period $period [get_ports clock]
set_clock_uncertainty -setup 0.25 [get_clocks clock]
set_clock_uncertainty -hold  0.10 [get_clocks clock]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# Port budgets
# det settles within a few ns of the strobe edge and the other inputs come
# from registers of the same clock, so 1 ns is the least input delay.
# test_enable is timed the same way, although the synchroniser in the RTL
# makes its release safe at any time.
set_input_delay  -clock clock -max [expr {0.3 * $period}] $inputs
set_input_delay  -clock clock -min 1.0                    $inputs
set_output_delay -clock clock -max [expr {0.3 * $period}] $outputs
set_output_delay -clock clock -min 0.0                    $outputs
