# ---------------------------------------------------------------------------
# power.tcl    controller power from gate-level switching activity
# ---------------------------------------------------------------------------
read_liberty $::env(POWER_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design ilitrip_ctrl

set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $::env(POWER_SPEF)

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6

# Group totals in watts: internal, switching, leakage, total
set total [sta::design_power [sta::cmd_scene]]
puts "power_total = [lrange $total 0 3]"
