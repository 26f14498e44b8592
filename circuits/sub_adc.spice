* sub_adc
.subckt sub_adc VDD VSS
.ends sub_adc
