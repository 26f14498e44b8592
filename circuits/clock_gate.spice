* clock_gate: the clock of the residue stage and the sub-ADC, resting while neither has work
*
* Within a frame the stage acts on the rising edge that starts period 0, where its track latch
* takes TRACK, and on the edges that end periods 10 to 17: the sampling instant, the six bank swaps
* and the return to idle after the last amplify period; the sub-ADC decides on the last eight.
*
* Idle: a latch that is open while CLK is low holds WAKE = START or BUSY or not RST_N, and CLK_G =
* CLK and WAKE, as in a standard clock gate. The clock rests low while the converter is idle, and
* the edge on which START is seen reaches the stage, because START is set up before that edge like
* any input of the sequencer. While RST_N is low the clock runs, so that the stage's configuration
* latches take the idle state after power-up and after a reset in mid-frame.
*
* Frame: CLK_G is also held high while BUSY is high and neither LATCH_EN (periods 10 to 17) nor
* VALID (period 19) is, so over periods 0 to 9 and 18 the stage's delay chain, break window and
* switch drivers rest and its comparator zeroes without a break. The clock runs in period 19, so
* that the next frame's first edge reaches the stage and the sub-ADC's held FINAL returns low
* eleven periods before the sampling edge. BUSY, LATCH_EN and VALID change within 1 ns after a CLK
* edge, while CLK is high, so this rest never glitches: it ends at a CLK fall, and every rising
* edge of CLK_G is CLK's own, through a fixed path.
.subckt clock_gate CLK START RST_N BUSY LATCH_EN VALID CLK_G VDD VSS
xclk_n CLK clk_n VDD VSS clock_gate_inv wn=0.84 wp=1.68 $ twice minimum: opens the latch
xclk_p clk_n clk_p VDD VSS clock_gate_inv wn=0.84 wp=1.68 $ twice minimum: sets the edge into the NAND

* idle gate
xstart_n START start_n VDD VSS clock_gate_inv $ minimum, static around the edge
xbusy_n BUSY busy_n VDD VSS clock_gate_inv $ minimum, static around the edge
xwake start_n busy_n RST_N wake VDD VSS clock_gate_nand3 $ START or BUSY or not RST_N
xhold wake clk_n clk_p woken VDD VSS clock_gate_latch
xand clk_p woken run_n VDD VSS clock_gate_nand2 wn=1.68 wp=1.68 $ CLK and WAKE, inverted; twice the default for the edge

* frame rest
xacting LATCH_EN VALID acting_n VDD VSS clock_gate_nor2 $ minimum, static within a period
xrest acting_n BUSY rest_n VDD VSS clock_gate_nand2 $ rest_n low: hold the clock high

* output
xor run_n rest_n clk_or VDD VSS clock_gate_nand2 wn=1.68 wp=1.68 $ run or rest; twice the default for the edge
xdrive1 clk_or clk_or_n VDD VSS clock_gate_inv wn=0.84 wp=1.68 $ fan-up of three
xdrive2 clk_or_n CLK_G VDD VSS clock_gate_inv wn=3 wp=6 $ 100 ps edges into the stage's and the sub-ADC's clock inputs
.ends clock_gate

.subckt clock_gate_inv A Y VDD VSS wn=0.42 wp=0.84
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ per instance
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice the NMOS
.ends clock_gate_inv

.subckt clock_gate_nand2 A B Y VDD VSS wn=0.84 wp=0.84
xn1 Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ two in series, twice minimum
xn2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ two in series, twice minimum
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ one alone pulls up
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ one alone pulls up
.ends clock_gate_nand2

.subckt clock_gate_nand3 A B C Y VDD VSS
xn1 Y A mid1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series, three times minimum
xn2 mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series, three times minimum
xn3 mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series, three times minimum
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one alone pulls up
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one alone pulls up
xp3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one alone pulls up
.ends clock_gate_nand3

.subckt clock_gate_nor2 A B Y VDD VSS
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one alone pulls down
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one alone pulls down
xp1 Y A mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series
xp2 mid B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series
.ends clock_gate_nor2

* latch, open while EN is high
.subckt clock_gate_latch D EN EN_N Q VDD VSS
xtn D EN store VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate
xtp D EN_N store VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ with the NMOS
xi store q_n VDD VSS clock_gate_inv $ minimum
xo q_n Q VDD VSS clock_gate_inv $ minimum, drives one gate
xkn Q EN_N store VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, closes the loop while EN is low
xkp Q EN store VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ with the NMOS
.ends clock_gate_latch
