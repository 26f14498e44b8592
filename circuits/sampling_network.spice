* Switched-capacitor banks, switches and their timing for the CBSC residue stage
.subckt sampling_network VIN OUT VX TA TB VTOP VTHR VCM VREFP VREFN CLK TRACK AMP BANK D_HI D_LO
+ PRESET AZ QA_HI QA_LO QB_HI QB_LO VDD VSS

* input buffers
XICLK1 CLK clk_n VDD VSS sampling_network_inv wn=0.84 wp=1.68 $ drives the chain and BRK gate
XICLK2 clk_n clk_in VDD VSS sampling_network_inv
XITR1 TRACK track_n VDD VSS sampling_network_inv
XITR2 track_n track_in VDD VSS sampling_network_inv
XIAMP1 AMP amp_n VDD VSS sampling_network_inv
XIAMP2 amp_n amp_in VDD VSS sampling_network_inv
XIBNK1 BANK bank_n VDD VSS sampling_network_inv
XIBNK2 bank_n bank_in VDD VSS sampling_network_inv

* delay chain from CLK
* Taps on rising edges only: the bottom-plate window and the latches open at tap_w, the latches
* close at tap_e, BRK and the window end at tap_e, the preset's logic output ends at tap_s and the
* preset device lets go at tap_p.
XD1 clk_in tap_w VDD VSS sampling_network_delay capw=8 $ window opens 2.4 ns after CLK at slow_cold; the digits may settle inside it
XD2 tap_w tap_l VDD VSS sampling_network_delay capw=0.5 $ with XD3 keeps the latches open for the sequencer's outputs
XD3 tap_l tap_e VDD VSS sampling_network_delay capw=1.5 $ tap_e 4.4 ns after CLK at slow_cold, 4.9 ns at ss, 1.62 V, 125 C
XD4A tap_e tap_s VDD VSS sampling_network_delay capw=0.5 $ PRESET ends at tap_s, 1.3 ns after it starts at slow_hot
XD4B tap_s tap_p VDD VSS sampling_network_delay capw=3 $ the device lets go as the source's steering settles, 1.5 ns after PRESET ends at slow_hot

* phases
XBRK clk_n tap_e brk VDD VSS sampling_network_nor2 wn=0.84 wp=3.36 $ the top plates join 1.5 ns after tap_e at slow_hot
XBRKN brk brk_n VDD VSS sampling_network_inv wn=2 wp=4 $ fans out to five switch gates
XTEN tap_e tap_e_n VDD VSS sampling_network_inv
XWIN tap_w tap_e_n win_n VDD VSS sampling_network_nand2
* The latches open with the window, so their outputs settle near tap_e rather than 0.7 to 0.9 ns
* after it; they change four gates after win_n has turned every bottom-plate switch off.
XLD1 tap_w tap_e_n load_n VDD VSS sampling_network_nand2
XLD2 load_n load VDD VSS sampling_network_inv wn=0.84 wp=1.68 $ opens six latches
* The period starts in one order: after tap_e the preset device pulls OUT down, and the new
* bank joins VX and its C1 moves about 0.8 ns later (slow_hot); PRESET, which arms the charging
* sources, ends at tap_s, so the source's steering settles while the preset device still holds
* OUT, and OUT starts to rise as the device lets go at tap_p, from the preset level.
XTPN tap_p tap_p_n VDD VSS sampling_network_inv
XPRE1 a_q tap_e tap_p_n preset_n VDD VSS sampling_network_nand3
XPRE2 preset_n preset_g VDD VSS sampling_network_inv wn=2 wp=4 $ preset NMOS gate plus 20f outside
XTSN tap_s tap_s_n VDD VSS sampling_network_inv
XPRL a_q tap_e tap_s_n preset_l_n VDD VSS sampling_network_nand3
XPRE3 preset_l_n PRESET VDD VSS sampling_network_inv wn=0.84 wp=1.68

* comparator zeroing, from tap_p, where the preset ends, to the CLK fall while no bank amplifies
* It ends half a period before the sampling edge, so G and GT hold before VX leaves VTHR.
XAZ1 clk_in tap_p a_qn az_n VDD VSS sampling_network_nand3
XAZ2 az_n AZ VDD VSS sampling_network_inv

* configuration latches
XLA amp_n bank_in load_a VDD VSS sampling_network_nor2
XLB amp_n bank_n load_b VDD VSS sampling_network_nor2
XRT track_in load load_n t_q t_qn VDD VSS sampling_network_latch
XRA amp_in load load_n a_q a_qn VDD VSS sampling_network_latch
XRAA load_a load load_n amp_a amp_a_n VDD VSS sampling_network_latch
XRAB load_b load load_n amp_b amp_b_n VDD VSS sampling_network_latch

* digit latches, opened only for the bank that starts amplifying
* The latches hold the decoded choice (VREFP, VREFN) rather than D_HI and D_LO, so that a
* reference switch follows its latch within three gates and only one gate sits ahead.
XDPI D_HI D_LO pos_in_n VDD VSS sampling_network_nand2 wn=1.68 wp=1.68 $ setup at slow_cold
XDNI D_HI D_LO neg_in VDD VSS sampling_network_nor2 wn=0.84 wp=3.36 $ setup at slow_cold
XLEA load_a load en_a_n VDD VSS sampling_network_nand2
XLEAI en_a_n en_a VDD VSS sampling_network_inv
XLEB load_b load en_b_n VDD VSS sampling_network_nand2
XLEBI en_b_n en_b VDD VSS sampling_network_inv
XRPA pos_in_n en_a en_a_n not_pos_a pos_a VDD VSS sampling_network_latch
XRNA neg_in en_a en_a_n neg_a not_neg_a VDD VSS sampling_network_latch
XRPB pos_in_n en_b en_b_n not_pos_b pos_b VDD VSS sampling_network_latch
XRNB neg_in en_b en_b_n neg_b not_neg_b VDD VSS sampling_network_latch
XOAH not_pos_a QA_HI VDD VSS sampling_network_inv wn=0.84 wp=1.68 $ 20f outside
XOAL neg_a QA_LO VDD VSS sampling_network_inv wn=0.84 wp=1.68
XOBH not_pos_b QB_HI VDD VSS sampling_network_inv wn=0.84 wp=1.68
XOBL neg_b QB_LO VDD VSS sampling_network_inv wn=0.84 wp=1.68

* bank A bottom-plate drivers
XDMA pos_a neg_a mid_a VDD VSS sampling_network_nor2
XEOA amp_a_n win_n bot_out_a_n VDD VSS sampling_network_nand2
XEPA amp_a pos_a win_n bot_p_a_n VDD VSS sampling_network_nand3
XEMA amp_a mid_a win_n bot_m_a_n VDD VSS sampling_network_nand3
XENA amp_a neg_a win_n bot_n_a_n VDD VSS sampling_network_nand3
XEIOUTA bot_out_a_n bot_out_a VDD VSS sampling_network_inv wn=0.84 wp=1.68
XEIPA bot_p_a_n bot_p_a VDD VSS sampling_network_inv wn=0.84 wp=1.68
XEIMA bot_m_a_n bot_m_a VDD VSS sampling_network_inv wn=0.84 wp=1.68
XEINA bot_n_a_n bot_n_a VDD VSS sampling_network_inv wn=0.84 wp=1.68

* bank B bottom-plate drivers
XDMB pos_b neg_b mid_b VDD VSS sampling_network_nor2
XEOB amp_b_n win_n bot_out_b_n VDD VSS sampling_network_nand2
XEPB amp_b pos_b win_n bot_p_b_n VDD VSS sampling_network_nand3
XEMB amp_b mid_b win_n bot_m_b_n VDD VSS sampling_network_nand3
XENB amp_b neg_b win_n bot_n_b_n VDD VSS sampling_network_nand3
XEIOUTB bot_out_b_n bot_out_b VDD VSS sampling_network_inv wn=0.84 wp=1.68
XEIPB bot_p_b_n bot_p_b VDD VSS sampling_network_inv wn=0.84 wp=1.68
XEIMB bot_m_b_n bot_m_b VDD VSS sampling_network_inv wn=0.84 wp=1.68
XEINB bot_n_b_n bot_n_b VDD VSS sampling_network_inv wn=0.84 wp=1.68

* top-plate drivers
XETA amp_a_n brk_n top_a_n VDD VSS sampling_network_nand2 wn=0.84 wp=0.84
XETB amp_b_n brk_n top_b_n VDD VSS sampling_network_nand2 wn=0.84 wp=0.84
XEXA amp_a brk_n vx_a_n VDD VSS sampling_network_nand2 wn=0.84 wp=0.84
XEXB amp_b brk_n vx_b_n VDD VSS sampling_network_nand2 wn=0.84 wp=0.84
XEXT a_qn brk_n vx_top_n VDD VSS sampling_network_nand2 wn=0.84 wp=0.84
* S_in opens a little after the top plates, so that its charge lands on OUT after the sampling
* bank's top plate is already floating and cannot change the held charge.
XSID brk_n brk_late_n VDD VSS sampling_network_delay capw=0.5 $ about 0.15 ns
XESI t_q a_qn brk_late_n in_n VDD VSS sampling_network_nand3
XEI_top_a top_a_n top_a VDD VSS sampling_network_inv wn=0.84 wp=1.68 $ drives a switch and its dummies
XEI_top_b top_b_n top_b VDD VSS sampling_network_inv wn=0.84 wp=1.68 $ drives a switch and its dummies
XEI_vx_a vx_a_n vx_a VDD VSS sampling_network_inv wn=0.84 wp=1.68 $ drives a switch and its dummies
XEI_vx_b vx_b_n vx_b VDD VSS sampling_network_inv wn=0.84 wp=1.68 $ drives a switch and its dummies
XEI_vx_top vx_top_n vx_top VDD VSS sampling_network_inv wn=0.84 wp=1.68 $ drives a switch and its dummies
XEI_in in_n in VDD VSS sampling_network_inv

* switches
XSIN VIN OUT in in_n VDD VSS sampling_network_tg
XSTA TA VTOP top_a top_a_n VDD VSS sampling_network_top
XSTB TB VTOP top_b top_b_n VDD VSS sampling_network_top
XSXA TA VX vx_a vx_a_n VDD VSS sampling_network_top
XSXB TB VX vx_b vx_b_n VDD VSS sampling_network_top
XSXT VX VTHR vx_top vx_top_n VDD VSS sampling_network_top
XSOA bot_a OUT bot_out_a bot_out_a_n VDD VSS sampling_network_tg
XSPA bot_a VREFP bot_p_a bot_p_a_n VDD VSS sampling_network_tg
XSMA bot_a VCM bot_m_a bot_m_a_n VDD VSS sampling_network_tg
XSNA bot_a VREFN bot_n_a bot_n_a_n VDD VSS sampling_network_tg
XSOB bot_b OUT bot_out_b bot_out_b_n VDD VSS sampling_network_tg
XSPB bot_b VREFP bot_p_b bot_p_b_n VDD VSS sampling_network_tg
XSMB bot_b VCM bot_m_b bot_m_b_n VDD VSS sampling_network_tg
XSNB bot_b VREFN bot_n_b bot_n_b_n VDD VSS sampling_network_tg

* preset
XPRE OUT preset_g VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.72p from 1.4 V below 50 mV within the slow_cold pulse

* banks, 50f units with the top plate on TA or TB
XC1A1 TA bot_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1A2 TA bot_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1A3 TA bot_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1A4 TA bot_a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2A1 TA OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2A2 TA OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2A3 TA OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2A4 TA OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1B1 TB bot_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1B2 TB bot_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1B3 TB bot_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1B4 TB bot_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2B1 TB OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2B2 TB OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2B3 TB OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2B4 TB OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends sampling_network

* signal transmission gate for 0.2 to 1.2 V
.subckt sampling_network_tg A B EN EN_N VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.4k worst over 0.2 to 1.2 V at slow_cold
XP A EN_N B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with the NMOS
.ends sampling_network_tg

* top-plate and VX switch for 0.1 to 0.8 V
* Half-size dummies on both sides take back the channel charge, because TA, TB and VX all
* float at some edge. A dummy must turn on only after its main device is off, else it fills from
* the still-connected side. EN_N rises first, so the NMOS dummies get a late copy of it.
* The PMOS adds little at 0.8 V and slow_cold, where its body sits 0.8 V above the source, so the
* NMOS carries most of the range.
.subckt sampling_network_top A B EN EN_N VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4k at 0.8 V at slow_cold, with XP
XP A EN_N B VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cancels part of the NMOS charge
XLATE EN late_n VDD VSS sampling_network_inv
XNDA A late_n A VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of XN
XNDB B late_n B VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of XN
XPDA A EN A VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of XP
XPDB B EN B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of XP
.ends sampling_network_top

* logic
.subckt sampling_network_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ per instance, minimum by default
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice the NMOS
.ends sampling_network_inv

.subckt sampling_network_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XN1 Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ two in series
XN2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ two in series
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ per instance
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sampling_network_nand2

.subckt sampling_network_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XN1 Y A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ three in series
XN2 mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN3 mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sampling_network_nand3

.subckt sampling_network_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ per instance
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1 Y A mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ two in series
XP2 mid B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sampling_network_nor2

* latch, transparent while EN is high
.subckt sampling_network_latch D EN EN_N Q Q_N VDD VSS
XT D store EN EN_N VDD VSS sampling_network_pass
XI store Q_N VDD VSS sampling_network_inv wn=0.84 wp=1.68 $ both outputs drive wires and gates across the stage; AMP's settles 0.1 ns after tap_e at slow_hot
XF Q_N Q VDD VSS sampling_network_inv wn=0.84 wp=1.68
XK Q store EN_N EN VDD VSS sampling_network_pass
.ends sampling_network_latch

.subckt sampling_network_pass A B EN EN_N VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XP A EN_N B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sampling_network_pass

* delay cell, long-L first stage into a MOS load
.subckt sampling_network_delay A Y VDD VSS capw=3
XP1 slow A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L sets the delay
XN1 slow A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L sets the delay
XC VSS slow VSS VSS sky130_fd_pr__nfet_01v8 w={capw} l=1 ad={0.29*capw} as={0.29*capw} pd={2*(capw+0.29)} ps={2*(capw+0.29)} $ load, about 9f/um at 1 um
XP2 Y slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, restores the edge
XN2 Y slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sampling_network_delay
