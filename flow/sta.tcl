# cabimon_ctrl: routed timing at one corner
# Run as: openroad -no_init -exit flow/sta.tcl, with FLOW_CORNER (slow or fast), FLOW_LIBS
# and FLOW_RESULTS (the flow's results folder) set.
set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# Load the routed design at one corner
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report
puts "corner $corner"
report_parasitic_annotation
if {$corner eq "slow"} {
  check_antennas
  report_checks -path_delay max -group_path_count 3 -digits 3
} else {
  report_checks -path_delay min -group_path_count 3 -digits 3
}
