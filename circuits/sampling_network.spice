* sampling_network
.subckt sampling_network VDD VSS
.ends sampling_network
