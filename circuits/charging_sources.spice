* Coarse source, fine sink, phase latch and bias of the CBSC residue stage

.subckt charging_sources OUT Y AMP PRESET IBIAS VBP VDD VSS

* bias reference
XNB IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=20

* comparator tail bias
XNT VTR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA copy of IBIAS
XPT VTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ the comparator tail is 16 copies
* The tail gates hang on VBP through poly and a capacitor to VDD, so the tail kick-back never reaches the coarse source bias.
XRT VTR VBP VSS sky130_fd_pr__res_high_po_0p35 l=20   $ about 18k
XCT VBP VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF, with the tail gates about 20 ns

* pmos reference leg with low-voltage cascode
XNM1 VBC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA copy of IBIAS
XPB1 PBX VBC VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6   $ replica of one fifth of P1
XPB2 VBC VCP PBX VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ replica of one fifth of P2

* pmos cascode bias
XNM2 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA, charges XCP within the power-up time
XPC VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ four times the current at the same density, V_SD of P1 about 0.1 V at slow_cold
XCP VCP VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ 3.2 pF, takes a cascode gate's charge at every swap

* nmos sink reference leg
XPM2 SNX VBC VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6   $ 10 uA
XPM2C VBS VCP SNX VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNS2 VBS VCN NSX VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ replica of N2
XNS1 NSX VBS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ replica of N1
XCS VBS VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* nmos cascode bias
XPM3 CNX VBC VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ 3.1 uA
XPM3C VCN VCP CNX VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNC VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.6 ps=10.6   $ splits the 0.16 V between N1 and N2 at both temperature ends
* N2 draws its gate charge from VCN at every fine phase, so VCN gets a large capacitor.
XCN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28   $ 1.5 pF, dip about 20 mV

* sink off level
* Both gate swaps of a fine phase dump charge into VCN_LO, so it sits on a diode rather than
* behind poly. The low-Vt diode puts it 0.19 to 0.26 V below VCN over the corners.
XPM4 LNX VBC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 2.5 uA
XPM4C VCN_LO VCP LNX VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNL VCN_LO VCN_LO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6   $ weak inversion, 14k at 2.5 uA
XCNL VCN_LO VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF, 7 ns with the diode

* coarse source, 60 uA
XP1 PX VBC VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 m=6 ad=9.28 as=9.28 pd=64.6 ps=64.6   $ 60 uA in weak inversion, V_DSAT near 70 mV
XP2 OUT GP2 PX VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=6 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ saturated to OUT = 1.40 V at slow_cold
XP3 VSS GP3 PX VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=6 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ twin of P2, takes the current while the source is off

* steering, GP2 on VCP and GP3 on VDD while SOURCE_ON is high, the other way round otherwise
* PX stays one V_SG above VCP in both states and the idle cascode's gate sits on VDD, so P2
* stays off however far OUT rises. Pulling PX down instead let P2 conduct backwards from OUT
* once OUT passed VCP + |Vtp| (several uA at 1.4 V and 125 C).
XSOI_P SOURCE_OFF SOURCE_ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOI_N SOURCE_OFF SOURCE_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2_N GP2 SOURCE_ON VCP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2_P GP2 SOURCE_OFF VCP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2_H GP2 SOURCE_ON VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3_N GP3 SOURCE_OFF VCP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG3_P GP3 SOURCE_ON VCP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG3_H GP3 SOURCE_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* fine sink, 10 uA
XN1 NX VBS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ weak inversion, saturated at 0.16 V up to 125 C
XN2 OUT GN2 NX VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ wide for a low V_DSAT
XN3 VDD GN3 NX VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ equal to N2, so NX stays put

* N2 and N3 swap gates between VCN and VCN_LO. N1 then never leaves saturation, so N2 stays firmly off.
* The N2 gate drops only to VCN_LO when the sink stops, so the kick through its overlap capacitance stays near 1.5 fC.
XGN2_A GN2 SINK_ON VCN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGN2_B GN2 SINK_OFF VCN_LO VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGN3_A GN3 SINK_OFF VCN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGN3_B GN3 SINK_ON VCN_LO VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* arming latch, set by PRESET, cleared while AMP is low
* AMP arrives before PRESET in the first amplify period of a frame. Without the latch the
* source would run from OUT's sampled level while the sub-ADC still decides the first digit.
XIAMP_P AMP_B AMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIAMP_N AMP_B AMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XARB_PA ARB_M PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XARB_PB ARM_B ARM ARB_M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XARB_NA ARM_B PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XARB_NB ARM_B ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XARM_PA ARM_M ARM_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XARM_PB ARM AMP_B ARM_M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XARM_NA ARM ARM_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XARM_NB ARM AMP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* enable, EN = AMP & !PRESET & ARM
XIPR_P PRESET_B PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPR_N PRESET_B PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XEN_PA EN_B AMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN_PB EN_B PRESET_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN_PC EN_B ARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN_NA EN_B AMP EN_M VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XEN_NB EN_M PRESET_B EN_M2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XEN_NC EN_M2 ARM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XEN_P EN EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN_N EN EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* phase latch, cleared by EN_B, set by Y
XLQ_PA LQ_M EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ_PB PHASE QB LQ_M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ_NA PHASE EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLQ_NB PHASE QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLB_PA LB_M Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB_PB QB PHASE LB_M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB_NA QB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLB_NB QB PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* source control, SOURCE_ON = EN & !PHASE & !Y
XSO_PA SO_M1 EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSO_PB SO_M2 PHASE SO_M1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSO_PC SOURCE_ON Y SO_M2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSO_NA SOURCE_ON EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSO_NB SOURCE_ON PHASE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSO_NC SOURCE_ON Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink control, SINK_OFF = !(EN & PHASE & Y)
XSK_PA SINK_OFF EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK_PB SINK_OFF PHASE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK_PC SINK_OFF Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ Y edge ends the fine phase
XSK_NC SINK_OFF Y SK_M2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XSK_NB SK_M2 PHASE SK_M1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XSK_NA SK_M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XSN_P SINK_ON SINK_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN_N SINK_ON SINK_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends charging_sources
