* Reference ladder and trimmed comparator threshold
.subckt trim_ladder VREFP VREFN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTHR VTL VMID VTH VDD VSS

* Every resistor is the same res_high_po unit, so the taps are fixed fractions of VREFP - VREFN
* over process and temperature. The 88-unit fine string is placed across the six middle units
* of an otherwise symmetric string (37 + 6 + 37 units), and one fine unit is 6/(444 + 80 * 88),
* 0.000802 of the span. VMID sits at exactly half the span.
* The comparator's overshoot leaves the stage about 8 LSB low at tt, so the taps carry a fixed
* shift. Tap 16, the zero-shift code, sits 17 fine units above VMID, and the codes either side
* cover the corners, the mismatch and the 40 MHz mode.

* lower string
XRL1 VREFN lower1 VSS sky130_fd_pr__res_high_po_0p69 l=2.5 $ unit, about 1.7k
XRL2 lower1 lower2 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL3 lower2 lower3 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL4 lower3 lower4 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL5 lower4 lower5 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL6 lower5 lower6 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL7 lower6 lower7 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL8 lower7 lower8 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL9 lower8 lower9 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL10 lower9 lower10 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL11 lower10 lower11 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL12 lower11 lower12 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL13 lower12 lower13 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL14 lower13 lower14 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL15 lower14 lower15 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL16 lower15 lower16 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL17 lower16 lower17 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL18 lower17 lower18 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL19 lower18 lower19 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL20 lower19 lower20 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL21 lower20 lower21 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL22 lower21 lower22 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL23 lower22 lower23 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL24 lower23 lower24 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL25 lower24 lower25 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL26 lower25 lower26 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL27 lower26 lower27 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL28 lower27 lower28 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL29 lower28 lower29 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL30 lower29 VTL VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL31 VTL lower31 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL32 lower31 lower32 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL33 lower32 lower33 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL34 lower33 lower34 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL35 lower34 lower35 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL36 lower35 lower36 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRL37 lower36 seg_lo VSS sky130_fd_pr__res_high_po_0p69 l=2.5

* middle units
XRS1 seg_lo seg1 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRS2 seg1 seg2 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRS3 seg2 VMID VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRS4 VMID seg4 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRS5 seg4 seg5 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRS6 seg5 seg_hi VSS sky130_fd_pr__res_high_po_0p69 l=2.5

* upper string
XRU1 seg_hi upper1 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU2 upper1 upper2 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU3 upper2 upper3 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU4 upper3 upper4 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU5 upper4 upper5 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU6 upper5 upper6 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU7 upper6 VTH VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU8 VTH upper8 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU9 upper8 upper9 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU10 upper9 upper10 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU11 upper10 upper11 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU12 upper11 upper12 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU13 upper12 upper13 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU14 upper13 upper14 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU15 upper14 upper15 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU16 upper15 upper16 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU17 upper16 upper17 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU18 upper17 upper18 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU19 upper18 upper19 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU20 upper19 upper20 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU21 upper20 upper21 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU22 upper21 upper22 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU23 upper22 upper23 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU24 upper23 upper24 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU25 upper24 upper25 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU26 upper25 upper26 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU27 upper26 upper27 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU28 upper27 upper28 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU29 upper28 upper29 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU30 upper29 upper30 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU31 upper30 upper31 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU32 upper31 upper32 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU33 upper32 upper33 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU34 upper33 upper34 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU35 upper34 upper35 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU36 upper35 upper36 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRU37 upper36 VREFP VSS sky130_fd_pr__res_high_po_0p69 l=2.5

* fine string, taps 0 to 31 on its units 45 to 76
XRF1 seg_lo pad1 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF2 pad1 pad2 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF3 pad2 pad3 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF4 pad3 pad4 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF5 pad4 pad5 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF6 pad5 pad6 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF7 pad6 pad7 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF8 pad7 pad8 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF9 pad8 pad9 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF10 pad9 pad10 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF11 pad10 pad11 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF12 pad11 pad12 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF13 pad12 pad13 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF14 pad13 pad14 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF15 pad14 pad15 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF16 pad15 pad16 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF17 pad16 pad17 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF18 pad17 pad18 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF19 pad18 pad19 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF20 pad19 pad20 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF21 pad20 pad21 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF22 pad21 pad22 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF23 pad22 pad23 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF24 pad23 pad24 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF25 pad24 pad25 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF26 pad25 pad26 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF27 pad26 pad27 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF28 pad27 pad28 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF29 pad28 pad29 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF30 pad29 pad30 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF31 pad30 pad31 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF32 pad31 pad32 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF33 pad32 pad33 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF34 pad33 pad34 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF35 pad34 pad35 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF36 pad35 pad36 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF37 pad36 pad37 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF38 pad37 pad38 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF39 pad38 pad39 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF40 pad39 pad40 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF41 pad40 pad41 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF42 pad41 pad42 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF43 pad42 pad43 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF44 pad43 pad44 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF45 pad44 fine0 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF46 fine0 fine1 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF47 fine1 fine2 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF48 fine2 fine3 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF49 fine3 fine4 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF50 fine4 fine5 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF51 fine5 fine6 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF52 fine6 fine7 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF53 fine7 fine8 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF54 fine8 fine9 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF55 fine9 fine10 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF56 fine10 fine11 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF57 fine11 fine12 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF58 fine12 fine13 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF59 fine13 fine14 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF60 fine14 fine15 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF61 fine15 fine16 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF62 fine16 fine17 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF63 fine17 fine18 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF64 fine18 fine19 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF65 fine19 fine20 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF66 fine20 fine21 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF67 fine21 fine22 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF68 fine22 fine23 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF69 fine23 fine24 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF70 fine24 fine25 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF71 fine25 fine26 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF72 fine26 fine27 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF73 fine27 fine28 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF74 fine28 fine29 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF75 fine29 fine30 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF76 fine30 fine31 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF77 fine31 top1 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF78 top1 top2 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF79 top2 top3 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF80 top3 top4 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF81 top4 top5 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF82 top5 top6 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF83 top6 top7 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF84 top7 top8 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF85 top8 top9 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF86 top9 top10 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF87 top10 top11 VSS sky130_fd_pr__res_high_po_0p69 l=2.5
XRF88 top11 seg_hi VSS sky130_fd_pr__res_high_po_0p69 l=2.5

* trim bit complements
XPI0 trim0_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static
XNI0 trim0_n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI1 trim1_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI1 trim1_n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI2 trim2_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI2 trim2_n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI3 trim3_n TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI3 trim3_n TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI4 trim4_n TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI4 trim4_n TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* binary tree onto VTHR, TRIM0 at the leaves
XM0_0 fine0 fine1 tree0_0 TRIM0 trim0_n VSS trim_ladder_mux
XM0_1 fine2 fine3 tree0_1 TRIM0 trim0_n VSS trim_ladder_mux
XM0_2 fine4 fine5 tree0_2 TRIM0 trim0_n VSS trim_ladder_mux
XM0_3 fine6 fine7 tree0_3 TRIM0 trim0_n VSS trim_ladder_mux
XM0_4 fine8 fine9 tree0_4 TRIM0 trim0_n VSS trim_ladder_mux
XM0_5 fine10 fine11 tree0_5 TRIM0 trim0_n VSS trim_ladder_mux
XM0_6 fine12 fine13 tree0_6 TRIM0 trim0_n VSS trim_ladder_mux
XM0_7 fine14 fine15 tree0_7 TRIM0 trim0_n VSS trim_ladder_mux
XM0_8 fine16 fine17 tree0_8 TRIM0 trim0_n VSS trim_ladder_mux
XM0_9 fine18 fine19 tree0_9 TRIM0 trim0_n VSS trim_ladder_mux
XM0_10 fine20 fine21 tree0_10 TRIM0 trim0_n VSS trim_ladder_mux
XM0_11 fine22 fine23 tree0_11 TRIM0 trim0_n VSS trim_ladder_mux
XM0_12 fine24 fine25 tree0_12 TRIM0 trim0_n VSS trim_ladder_mux
XM0_13 fine26 fine27 tree0_13 TRIM0 trim0_n VSS trim_ladder_mux
XM0_14 fine28 fine29 tree0_14 TRIM0 trim0_n VSS trim_ladder_mux
XM0_15 fine30 fine31 tree0_15 TRIM0 trim0_n VSS trim_ladder_mux

XM1_0 tree0_0 tree0_1 tree1_0 TRIM1 trim1_n VSS trim_ladder_mux
XM1_1 tree0_2 tree0_3 tree1_1 TRIM1 trim1_n VSS trim_ladder_mux
XM1_2 tree0_4 tree0_5 tree1_2 TRIM1 trim1_n VSS trim_ladder_mux
XM1_3 tree0_6 tree0_7 tree1_3 TRIM1 trim1_n VSS trim_ladder_mux
XM1_4 tree0_8 tree0_9 tree1_4 TRIM1 trim1_n VSS trim_ladder_mux
XM1_5 tree0_10 tree0_11 tree1_5 TRIM1 trim1_n VSS trim_ladder_mux
XM1_6 tree0_12 tree0_13 tree1_6 TRIM1 trim1_n VSS trim_ladder_mux
XM1_7 tree0_14 tree0_15 tree1_7 TRIM1 trim1_n VSS trim_ladder_mux

XM2_0 tree1_0 tree1_1 tree2_0 TRIM2 trim2_n VSS trim_ladder_mux
XM2_1 tree1_2 tree1_3 tree2_1 TRIM2 trim2_n VSS trim_ladder_mux
XM2_2 tree1_4 tree1_5 tree2_2 TRIM2 trim2_n VSS trim_ladder_mux
XM2_3 tree1_6 tree1_7 tree2_3 TRIM2 trim2_n VSS trim_ladder_mux

XM3_0 tree2_0 tree2_1 tree3_0 TRIM3 trim3_n VSS trim_ladder_mux
XM3_1 tree2_2 tree2_3 tree3_1 TRIM3 trim3_n VSS trim_ladder_mux

XM4_0 tree3_0 tree3_1 VTHR TRIM4 trim4_n VSS trim_ladder_mux

* decoupling
XCL VTL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ latch kickback
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCH VTH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR VTHR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ preamplifier kickback
.ends trim_ladder

* 2:1 mux, IN0 passes while SEL is low
* The taps sit near 0.7 V and VTHR only drives a gate, so single low-Vt NMOS pass devices
* are enough and the tree needs no PMOS.
.subckt trim_ladder_mux IN0 IN1 OUT SEL SEL_N VSS
XN0 IN0 SEL_N OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, about 3k at slow_cold
XN1 IN1 SEL OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_ladder_mux
