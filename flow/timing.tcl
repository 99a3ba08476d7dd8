# Routed logic timed at one Liberty corner
# One corner is loaded a session, because with several corners loaded OpenSTA can mix their
# latencies on the clock tree.
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD alone has no input delay, so that check is left out.
puts "== constraints"
check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops \
  -generated_clocks

puts "== setup"
report_checks -path_delay max -group_path_count 5 -digits 4

puts "== hold"
report_checks -path_delay min -group_path_count 5 -digits 4
