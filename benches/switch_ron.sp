switch on-resistance of the sampling network
* sampling_network_tg serves S_in and every C1 bottom-plate choice (OUT, VREFP, VCM, VREFN),
* swept over 0.2 to 1.2 V. sampling_network_top serves TA, TB and VX, swept over 0.1 to 0.8 V.
* Both ends of a switch sit at the sweep level, 1 mV apart, with gates driven from vdd.

VDD vdd 0 {vdd}
VDELTA delta 0 1m

* signal switch
VSIG sig_a 0 0.7
ESIG sig_b sig_m delta 0 1
VSIGM sig_m sig_a 0
XSIG sig_a sig_b vdd 0 vdd 0 sampling_network_tg

* top-plate switch, its level follows the sweep from 0.1 to 0.8 V
ETOP_LEVEL top_x 0 sig_a 0 0.7
VTOP_OFFSET top_a top_x -0.04
ETOP top_b top_m delta 0 1
VTOPM top_m top_a 0
XTOP top_a top_b vdd 0 vdd 0 sampling_network_top

.control
set num_threads=1

dc VSIG 0.2 1.2 0.01
let ron_signal = 1m / abs(i(VSIGM)) / 1k
let ron_signal_kohm = vecmax(ron_signal)
let ron_signal_min = vecmin(ron_signal)
let ron_top = 1m / abs(i(VTOPM)) / 1k
let ron_top_kohm = vecmax(ron_top)
let ron_top_min = vecmin(ron_top)

if ron_signal_min le 0 or ron_top_min le 0 or ron_signal_kohm gt 1e6 or ron_top_kohm gt 1e6
  echo "error: a switch does not conduct"
  quit 1
end
let ron_max_kohm = ron_signal_kohm
if ron_top_kohm gt ron_max_kohm
  let ron_max_kohm = ron_top_kohm
end
echo "ron_signal_kohm = $&ron_signal_kohm"
echo "ron_top_kohm = $&ron_top_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
