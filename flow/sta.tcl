# worst setup and hold slack of the final design at each library corner
set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(LAWMIX_ROOT)/flow/lawmix_cal.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "setup_slack_ns_$corner = [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "hold_slack_ns_$corner = [format %.4f [sta::worst_slack -min -corner $corner]]"
}
report_checks -path_delay min_max -format full_clock -digits 3
