define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# one extraction at nominal rc serves both corners
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

check_setup -verbose
sta::set_recovery_removal_checks_enabled 1

foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -fields {slew capacitance} -digits 3 > $::env(REPORTS)/setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -fields {slew capacitance} -digits 3 > $::env(REPORTS)/hold_$corner.rpt
  puts [format "setup_slack_%s_ns = %.3f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "hold_slack_%s_ns = %.3f" $corner [sta::worst_slack -corner $corner -min]]
}
