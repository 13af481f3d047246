# One Liberty corner a session, so that no clock latency mixes the two corners.
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# A missing clock, an unclocked register or an unconstrained endpoint makes the slack meaningless.
if { ![check_setup -verbose] } {
  puts "timing setup is incomplete"
  exit 1
}

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "antenna_violations = [check_antennas]"
