switch on-resistance of the sampling network
* sampling_network_tg serves S_in and every C1 bottom-plate choice (OUT, VREFP, VCM, VREFN),
* swept over 0.2 to 1.2 V. sampling_network_top serves TA, TB and VX, swept over 0.1 to 0.8 V.
* Both ends of a switch sit at the sweep level, 1 mV apart, with gates driven from vdd.
* S_in is also measured inside the whole block while it tracks.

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

* S_in inside the block while it tracks, 10 uA drawn from OUT
VCLK clk 0 PULSE(0 {vdd} 5n 100p 100p 25n 50n)
VTRACK track 0 {vdd}
VAMP amp 0 0
VBANK bank 0 0
VDHI d_hi 0 0
VDLO d_lo 0 0
VVCM vcm 0 0.7
VREFP vrefp 0 1.2
VREFN vrefn 0 0.2
VINB vin_block 0 PWL(0 0.2 100n 0.2 100.1n 0.3 200n 0.3 200.1n 0.4 300n 0.4 300.1n 0.5 400n 0.5
+ 400.1n 0.6 500n 0.6 500.1n 0.7 600n 0.7 600.1n 0.8 700n 0.8 700.1n 0.9 800n 0.9 800.1n 1.0
+ 900n 1.0 900.1n 1.1 1000n 1.1 1000.1n 1.2 1100n 1.2)
ITEST out_block 0 10u
XBLOCK vin_block out_block vx ta tb vcm vcm vcm vrefp vrefn clk track amp bank d_hi d_lo preset az
+ qa_hi qa_lo qb_hi qb_lo vdd 0 sampling_network

.control
set num_threads=1

tran 0.1n 1100n 0 1n
let ron_block_kohm = 0
let step = 0
while step lt 11
  let when = step * 100n + 95n
  meas tran vin_level find v(vin_block) at=$&when
  meas tran out_level find v(out_block) at=$&when
  let ron_here = (vin_level - out_level) / 10u / 1k
  if ron_here le 0 or ron_here gt 1e6
    echo "error: S_in does not conduct inside the block"
    quit 1
  end
  if ron_here gt ron_block_kohm
    let ron_block_kohm = ron_here
  end
  let step = step + 1
end
set ron_block = "$&ron_block_kohm"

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
let ron_block_kohm = $ron_block
if ron_block_kohm gt ron_max_kohm
  let ron_max_kohm = ron_block_kohm
end
echo "ron_block_kohm = $&ron_block_kohm"
echo "ron_signal_kohm = $&ron_signal_kohm"
echo "ron_top_kohm = $&ron_top_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
rusage all
.endc
.end
