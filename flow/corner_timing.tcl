# Routed sequencer timed with one corner's Liberty alone

set corner $::env(TIMING_CORNER)
set corner_libraries "[string toupper $corner]_LIB_FILES"
foreach library $::env($corner_libraries) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
check_setup -verbose

puts "corner = $corner"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# CLK to each control output, with the clock tree and the derate
foreach port {track amp bank latch_en final_bit} {
  set path [find_timing_paths -to [get_ports $port] -path_delay max]
  if { [llength $path] != 1 } {
    error "no timed path to $port"
  }
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  puts "clk_to_${port}_ns = [format %.4f $arrival]"
}
