* residue_stage: the drawn core of the converter
.subckt residue_stage VIN OUT VX TA TB VTOP VTHR VCM VREFP VREFN CLK TRACK AMP BANK D_HI D_LO
+ QA_HI QA_LO QB_HI QB_LO IBIAS VDD VSS

xsampling VIN OUT VX TA TB VTOP VTHR VCM VREFP VREFN CLK TRACK AMP BANK D_HI D_LO PRESET AZ
+ QA_HI QA_LO QB_HI QB_LO VDD VSS sampling_network
xcomparator VX VTHR Y VBP AZ VDD VSS comparator
xcharging OUT Y AMP PRESET IBIAS VBP VDD VSS charging_sources

.ends residue_stage
