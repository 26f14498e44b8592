* Threshold-detection comparator of the CBSC residue stage

.subckt comparator VX VTHR Y VBP VDD VSS

* tail, 160 uA
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 m=16 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ 16 copies of the bias diode, V_SD 0.2 V at slow_cold with VX at 0.8 V

* input pair, wells on the tail
XM1 O VX TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.6 ps=48.6   $ V_SG 0.75 V at slow_cold, about 29 fF on VX
XM2 D VTHR TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.6 ps=48.6

* mirror load
XN1 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ D near 0.7 V, keeps the pair saturated at fast_hot
XN2 O D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6

* clamps
XC1 D D O VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 O O D VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold inverter
* O rises when VX falls, so the fine-phase decision is an active pull-down of T.
XTN T O VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.25 ad=0.78 as=0.78 pd=5.98 ps=5.98   $ a third of N2 at 20 uA, trims the systematic offset to zero at slow_cold
XTP T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 m=2 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ 20 uA

* output buffer
XBP1 YB T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 YB T VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBN2 Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends comparator
