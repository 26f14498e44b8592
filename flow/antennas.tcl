# Antenna check of the finished sequencer

read_db $::env(RESULTS_DIR)/6_final.odb
puts "antenna_nets = [check_antennas -report_file $::env(REPORTS_DIR)/7_antennas.rpt]"
