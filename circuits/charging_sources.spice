* charging_sources
.subckt charging_sources VDD VSS
.ends charging_sources
