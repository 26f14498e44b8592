* Threshold-detection comparator of the CBSC residue stage

.subckt comparator VX VTHR Y VBP AZ VDD VSS

* tail, 240 uA
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 m=24 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ 24 copies of the bias diode, V_SD 0.20 V at slow_cold with VX and VTHR at 0.7 V

* input pair, wells on the tail
XM1 O VX TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=0.4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ wide for gm: its noise, and the mirror's over its gm, is what CC holds while zeroing
XM2 D VTHR TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=0.4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ l=0.4 for a lower output conductance, so O settles on CC no slower

* mirror load
XN1 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ D near 0.7 V, keeps the pair saturated at fast_hot
XN2 O D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6

* clamps
XC1 D D O VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 O O D VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold inverter, zeroed through CC
* While AZ is high, VX sits on VTHR and XTN is a diode, so CC stores the difference between
* the preamplifier's output at balance and the inverter's own threshold. The pair's, the mirror's
* and the inverter's offsets all drop out, and T switches exactly when VX crosses VTHR again.
* With a gain of 6 to 12 at balance over the corners, O stays well inside the clamps while
* zeroing.
XTN T GT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ moderate inversion for gm; zeroing sets its threshold
XTP T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 m=2 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ short, for current without drain area
XCC GT O sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 100 fF, about twelve times XTN's gate
XSC GT AZ T VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ low Vt, passes 0.75 V at slow_cold
XSCD GT AZ_N GT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ half of XSC, takes back its charge on GT

* zeroing phase
* The dummy turns on one gate after the switch turns off, else it would fill from T.
XAZN AZ_N AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAZP AZ_N AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output buffer, held low while zeroing
XBP1 YB T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1Z YB AZ_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 YB T BM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ raises the threshold, so T need not fall far
XBN1Z BM AZ_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ T sits mid-rail while zeroing
XBP2 Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBN2 Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends comparator
