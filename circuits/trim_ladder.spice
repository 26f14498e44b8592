* trim_ladder
.subckt trim_ladder VDD VSS
.ends trim_ladder
