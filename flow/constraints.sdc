# Sequencer constraints at the 40 MHz fast mode, which also covers 20 MHz

current_design adc_sequencer

set period 25.0
create_clock -name clk -period $period [get_ports clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# inputs
# The chip releases RST_N from its own synchroniser on CLK, so recovery and removal are timed.
set chip_inputs [get_ports {start rst_n}]
set_input_delay -max [expr {0.2 * $period}] -clock clk $chip_inputs
set_input_delay -min 0.0 -clock clk $chip_inputs

# The sub-ADC strobes 0.5 ns after the edge at the earliest, and the bank latches load by 4 ns.
set digit_inputs [get_ports {qa_hi qa_lo qb_hi qb_lo d_lo}]
set_input_delay -max 5.0 -clock clk $digit_inputs
set_input_delay -min 0.5 -clock clk $digit_inputs

# control outputs
# make output-window found the stage's trips, decisions, digits and fine delays unchanged at
# slow_cold up to 3.5 ns after CLK, a window set by AMP (design notes, Sequencer output window).
# The outputs get half of it.
set control_outputs [get_ports {track amp bank latch_en final_bit}]
set control_window 3.5
set_output_delay -max [expr {$period - $control_window / 2}] -clock clk $control_outputs
set_output_delay -min 0.0 -clock clk $control_outputs

# The sub-ADC's hold latches close two inverters after CLK rises, so LATCH_EN and FINAL must keep
# their old value for 0.2 ns after CLK at the fast corner.
set_output_delay -min -0.2 -clock clk [get_ports {latch_en final_bit}]

# results, captured by the chip's logic across the die
set result_outputs [get_ports {code[*] valid busy}]
set_output_delay -max [expr {0.4 * $period}] -clock clk $result_outputs
set_output_delay -min 0.0 -clock clk $result_outputs
