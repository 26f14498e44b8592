* adc_core: residue stage, trim ladder, sub-ADC and the stage's clock gate
.subckt adc_core VIN VREFP VREFN VCM IBIAS CLK START RST_N TRACK AMP BANK LATCH_EN FINAL VALID BUSY
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 QA_HI QA_LO QB_HI QB_LO D_HI D_LO VDD VSS

* clock of the residue stage and the sub-ADC: resting low while the converter is idle and high
* over periods 0 to 9 and 18 of a frame
xclock CLK START RST_N BUSY LATCH_EN VALID clk_g VDD VSS clock_gate

* The top plates sample on VCM, a stiff reference, because a ladder tap could not absorb
* the sampling bank's charge within a period.
xresidue VIN OUT VX TA TB VCM VTHR VCM VREFP VREFN clk_g TRACK AMP BANK D_HI D_LO
+ QA_HI QA_LO QB_HI QB_LO IBIAS VDD VSS residue_stage
xladder VREFP VREFN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTHR VTL VMID VTH VDD VSS trim_ladder
xsubadc OUT VTL VMID VTH clk_g LATCH_EN FINAL D_HI D_LO VDD VSS sub_adc

* wire load estimates
cwire_out_subadc OUT VSS 15f
cwire_vthr VTHR VSS 10f
cwire_vtl VTL VSS 8f
cwire_vth VTH VSS 8f
cwire_vmid VMID VSS 8f
.ends adc_core
