# =============================================================================
# timing.tcl  One-corner timing of the routed controller
# =============================================================================
# Run by flow.tcl in openroad, with WRAMSA_RESULTS, WRAMSA_LIBERTY and
# WRAMSA_SDC set. One Liberty corner is loaded a session, so that the clock
# latencies and the port frame are never mixed between corners.

read_db     $::env(WRAMSA_RESULTS)/6_final.odb
read_liberty $::env(WRAMSA_LIBERTY)
read_spef   $::env(WRAMSA_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(WRAMSA_SDC)

# Worst endpoint of every path group
puts "== slack"
report_checks -path_delay max -format end -group_path_count 1 -endpoint_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 1 -endpoint_path_count 1 -digits 4

puts "== unconstrained"
check_setup -verbose -unconstrained_endpoints

puts "== area"
report_design_area

puts "== end"
