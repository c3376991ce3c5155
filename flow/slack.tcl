# ---------------------------------------------------------------------------
# slack.tcl    worst setup and hold slack at one corner
# ---------------------------------------------------------------------------
read_db $::env(FLOW_ODB)
read_liberty $::env(CORNER_LIB)

set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $::env(CORNER_SPEF)

puts "setup_ns = [format %.3f [worst_slack -max]]"
puts "hold_ns = [format %.3f [worst_slack -min]]"
