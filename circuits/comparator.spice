* comparator
.subckt comparator VDD VSS
.ends comparator
