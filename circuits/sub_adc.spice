* sub_adc: 1.5-bit sub-ADC of two StrongARM latches

.subckt sub_adc OUT VTL VMID VTH CLK LATCH_EN FINAL D_HI D_LO VDD VSS

* clock buffer
xclk1 CLK clk_b VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ minimum load on CLK
xclk2 clk_b clk_buf VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ drives two hold latches and both chains

* LATCH_EN and FINAL held while CLK is high
xhold_en LATCH_EN clk_b clk_buf enable_held VDD VSS sub_adc_hold
xhold_final FINAL clk_b clk_buf final_held VDD VSS sub_adc_hold

* strobe start
* The latches kick about 3 fC onto OUT, so the strobe waits until the stage's top plates have
* let go of the sample (1.0 ns after CLK at tt and 1.5 ns at slow_cold with the drawn wiring).
* An earlier strobe put a level-dependent kick on the held OUT that the next bank sampled.
xearly1 clk_buf early_b VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ minimum
xearly2 early_b early_d1 VDD VSS sub_adc_inv wn=0.42 wp=0.84 l=1 $ L=1 for about 0.45 ns a stage
xearly3 early_d1 early_d2 VDD VSS sub_adc_inv wn=0.42 wp=0.84 l=1 $ L=1 for about 0.45 ns a stage
xearly4 early_d2 early VDD VSS sub_adc_inv wn=0.42 wp=0.84 l=0.5

* strobe end
* Long-channel inverters set the end of the strobe, so it tracks the corner
* like the preset window that it must fall into.
xlate1 clk_buf late1 VDD VSS sub_adc_inv wn=0.42 wp=0.84 l=1 $ L=1 for about 0.45 ns a stage
xlate2 late1 late2 VDD VSS sub_adc_inv wn=0.42 wp=0.84 l=1 $ L=1 for about 0.45 ns a stage
xlate3 late2 late3 VDD VSS sub_adc_inv wn=0.42 wp=0.84 l=1 $ L=1 for about 0.45 ns a stage
xlate4 late3 late4 VDD VSS sub_adc_inv wn=0.42 wp=0.84 l=1 $ L=1 for about 0.45 ns a stage
xlate5 late4 late_b VDD VSS sub_adc_inv wn=0.42 wp=0.84 l=1 $ L=1 for about 0.45 ns a stage

* strobe
xgate enable_held early late_b gate_b VDD VSS sub_adc_nand3
xstrobe gate_b strobe VDD VSS sub_adc_inv wn=1 wp=2 $ drives the NMOS latch tail and resets
xstrobe_p strobe strobe_p_b VDD VSS sub_adc_inv wn=1 wp=2 $ drives the PMOS latch tail and resets

* reference of the low latch
xfinal_b final_held final_b VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ minimum, static within a period
xmux_tl_n VTL final_b ref_lo VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the 400 fF in a small part of a period
xmux_tl_p VTL final_held ref_lo VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the 400 fF in a small part of a period
xmux_md_n VMID final_held ref_lo VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the 400 fF in a small part of a period
xmux_md_p VMID final_b ref_lo VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the 400 fF in a small part of a period

* reference decoupling
* The latch inputs kick about 3 fC onto each input at the strobe. OUT absorbs it on 0.72 pF,
* so the reference gates get a capacitor too, or the ladder tap alone would
* move tens of mV and shift the threshold. The low latch's capacitor sits after
* the mux because the mux resistance alone triples that offset; the charge it
* shares with VMID when FINAL rises only touches the last bit.
xdecouple_hi VTH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=10 $ 400 fF, nominal trip within 2 mV of VTH
xdecouple_lo ref_lo VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=10 $ 400 fF, nominal trip within 2 mV of VTL and VMID at tt

* latches
xlatch_hi OUT VTH hi_p hi_m strobe VDD VSS sub_adc_strongarm_n
xlatch_lo ref_lo OUT lo_p lo_m strobe_p_b VDD VSS sub_adc_strongarm_p

* decisions held between strobes
* Equal inverters load both latch outputs, so the SR state cannot pull the
* next decision toward the previous one.
xbuf_hi_m hi_m set_hi VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ minimum, equal on both outputs
xbuf_hi_p hi_p reset_hi VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ minimum, equal on both outputs
xbuf_lo_m lo_m set_lo_b VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ minimum, equal on both outputs
xbuf_lo_p lo_p reset_lo_b VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ minimum, equal on both outputs
xsr_hi set_hi reset_hi hi_q VDD VSS sub_adc_sr_nor
xsr_lo set_lo_b reset_lo_b lo_q VDD VSS sub_adc_sr_nand

* output drivers
xout_hi1 hi_q hi_qb VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ light load on the SR latch
xout_hi2 hi_qb D_HI VDD VSS sub_adc_inv wn=0.84 wp=1.68 $ 20 fF in about 50 ps
xout_lo1 lo_q lo_qb VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ light load on the SR latch
xout_lo2 lo_qb D_LO VDD VSS sub_adc_inv wn=0.84 wp=1.68 $ 20 fF in about 50 ps
.ends sub_adc


.subckt sub_adc_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sub_adc_inv


.subckt sub_adc_nand3 A B C Y VDD VSS
xna Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
xnb n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
xnc n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches one NMOS stack
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches one NMOS stack
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches one NMOS stack
.ends sub_adc_nand3


* Latch transparent while CLK is low, with a clocked feedback path
.subckt sub_adc_hold D CK_B CK Q VDD VSS
xin_n D CK_B m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xin_p D CK m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xinv1 m q_b VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ minimum
xinv2 q_b Q VDD VSS sub_adc_inv wn=0.42 wp=0.84 $ minimum
xfb_n Q CK m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfb_p Q CK_B m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends sub_adc_hold


* StrongARM with NMOS input, OUTM falls when INP > INN
.subckt sub_adc_strongarm_n INP INN OUTP OUTM STROBE VDD VSS
xtail tail STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets integration current
xin_p xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset against kickback, lvt for VTH headroom
xin_m xm INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset against kickback, lvt for VTH headroom
xcc_np OUTM OUTP xp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm
xcc_nm OUTP OUTM xm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm
xcc_pp OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm
xcc_pm OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm
xrst_op OUTP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset within the strobe low time
xrst_om OUTM STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset within the strobe low time
xrst_xp xp STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset within the strobe low time
xrst_xm xm STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset within the strobe low time
.ends sub_adc_strongarm_n


* StrongARM with PMOS input, OUTM rises when INP < INN
* The cross-coupled pairs are low-Vt. With standard devices both outputs stall
* near VDD/2 at slow_cold (Vtn + |Vtp| is about VDD) and 1 mV took 2.5 ns.
.subckt sub_adc_strongarm_p INP INN OUTP OUTM STROBE_B VDD VSS
xtail tail STROBE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets integration current
xin_p yp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ kick under 5 mV, 1 mV resolved by 1.75 ns at slow_cold
xin_m ym INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ kick under 5 mV, 1 mV resolved by 1.75 ns at slow_cold
xcc_pp OUTM OUTP yp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 1 mV in 1.3 ns at slow_cold
xcc_pm OUTP OUTM ym VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 1 mV in 1.3 ns at slow_cold
xcc_np OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, 1 mV in 1.3 ns at slow_cold
xcc_nm OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, 1 mV in 1.3 ns at slow_cold
xrst_op OUTP STROBE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset within the strobe low time
xrst_om OUTM STROBE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset within the strobe low time
xrst_yp yp STROBE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset within the strobe low time
xrst_ym ym STROBE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset within the strobe low time
.ends sub_adc_strongarm_p


* SR latch on active-low set and reset
.subckt sub_adc_sr_nand S_B R_B Q VDD VSS
xq S_B q_b Q VDD VSS sub_adc_nand2
xqb R_B Q q_b VDD VSS sub_adc_nand2
.ends sub_adc_sr_nand


* SR latch on active-high set and reset
.subckt sub_adc_sr_nor S R Q VDD VSS
xq R q_b Q VDD VSS sub_adc_nor2
xqb S Q q_b VDD VSS sub_adc_nor2
.ends sub_adc_sr_nor


.subckt sub_adc_nand2 A B Y VDD VSS
xna Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pull-up on par with the stack
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pull-up on par with the stack
.ends sub_adc_nand2


.subckt sub_adc_nor2 A B Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpa Y A n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series
xpb n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series
.ends sub_adc_nor2
