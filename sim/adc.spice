* adc: converter core with the sequencer in co-simulation
* Every deck that includes this file defines the sequencer model itself, on one line:
* .model adc_sequencer_cosim d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/sim/adc_sequencer_cosim.vvp"]

.subckt adc VDD VSS VIN VREFP VREFN VCM IBIAS CLK RST_N START TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID BUSY

* clock input buffer
xclk_in CLK clk_b VDD VSS adc_inverter wn=0.84 wp=1.68 $ small load on the clock pin
xclk_drive clk_b clk_core VDD VSS adc_inverter wn=3 wp=6 $ 100 ps edges into the core's clock loads

* converter core
xcore VIN VREFP VREFN VCM IBIAS clk_core start_core rst_core track amp bank latch_en final valid busy
+ trim4_core trim3_core trim2_core trim1_core trim0_core QA_HI QA_LO QB_HI QB_LO D_HI D_LO VDD VSS adc_core

* sequencer
* The bridges and the 300 ps model delay put the sequencer's outputs about 0.7 ns after
* the clock edge at tt (0.6 ns after the buffered clock).
.model adc_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model adc_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
abridge_in [clk_core RST_N START QA_HI QA_LO QB_HI QB_LO D_LO]
+ [clk_logic rst_logic start_logic qa_hi_logic qa_lo_logic qb_hi_logic qb_lo_logic d_lo_logic] adc_to_logic
asequencer [clk_logic rst_logic start_logic qa_hi_logic qa_lo_logic qb_hi_logic qb_lo_logic d_lo_logic]
+ [track_logic amp_logic bank_logic latch_en_logic final_logic
+ code7_logic code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ valid_logic busy_logic] adc_sequencer_cosim
abridge_control [track_logic amp_logic bank_logic latch_en_logic final_logic valid_logic busy_logic]
+ [track_bridge amp_bridge bank_bridge latch_en_bridge final_bridge valid_bridge busy_bridge] adc_to_analog
abridge_out [code7_logic code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ valid_logic busy_logic] [CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID BUSY] adc_to_analog

* control buffers
xtrack track_bridge track VDD VSS adc_buffer
xamp amp_bridge amp VDD VSS adc_buffer
xbank bank_bridge bank VDD VSS adc_buffer
xlatch_en latch_en_bridge latch_en VDD VSS adc_buffer
xfinal final_bridge final VDD VSS adc_buffer
xvalid valid_bridge valid VDD VSS adc_buffer
xbusy busy_bridge busy VDD VSS adc_buffer

* START and RST_N also reach the core's clock gate
xstart START start_core VDD VSS adc_buffer
xrst RST_N rst_core VDD VSS adc_buffer

* trim buffers
xtrim4 TRIM4 trim4_core VDD VSS adc_buffer
xtrim3 TRIM3 trim3_core VDD VSS adc_buffer
xtrim2 TRIM2 trim2_core VDD VSS adc_buffer
xtrim1 TRIM1 trim1_core VDD VSS adc_buffer
xtrim0 TRIM0 trim0_core VDD VSS adc_buffer
.ends adc


.subckt adc_inverter A Y VDD VSS wn=0.84 wp=1.68
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends adc_inverter


.subckt adc_buffer A Y VDD VSS
xfirst A mid VDD VSS adc_inverter wn=0.42 wp=0.84 $ light load on the bridge or pin
xsecond mid Y VDD VSS adc_inverter wn=0.84 wp=1.68 $ 20 fF of switch drivers in a few tens of ps
.ends adc_buffer
