# ---------------------------------------------------------------------------
# report.tcl   slack and antennas of the routed sequencer, one corner
# ---------------------------------------------------------------------------

# Routed design at one corner
read_db      $::env(NIP_ODB)
read_liberty $::env(NIP_LIB)
read_sdc     $::env(NIP_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(NIP_SPEF)

# Constraint check
# run.py fails on any line between the two markers.
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Figures
puts [format "setup_slack_ns %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns %.4f" [sta::worst_slack -min]]
puts [format "antenna_nets %d" [check_antennas]]
