* comparator cut down to its threshold inverter, for the loop-break tests

.subckt comparator_bias VBP VDD VSS
XPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
.ends comparator_bias

* threshold inverter
.subckt comparator VX VTHR Y VBP AZ VDD VSS
XM1 O VX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
Xtn T GT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25   $ diode while zeroing
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XTP T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 m=2
XCC GT O sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XSC GT AZ T VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XBUF Y T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends comparator
