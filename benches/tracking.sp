* tracking: time constant of S_in over the input range, in the converter's load
.include circuits/residue_stage.spice
.include circuits/trim_ladder.spice
.include circuits/sub_adc.spice

.param period = {1 / fclk}
.param edge = 100p
.param first = {3 * period}
.param slot = 80n
.param settle = 40n
.param window = 38n
.param dv = 10m
.csparam first_step = {first + settle}
.csparam slot_length = {slot}
.csparam window_length = {window}
.csparam step_size = {dv}
.csparam step_edge = {edge}
.csparam supply = {vdd}

* supplies and references
vsupply vdd 0 {vdd}
vrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 50
vrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 50
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias 10u

* The first CLK edge loads the track latch and the second is a sampling edge, which gives S_in's
* turn-off time. From the third edge CLK rests high, as the clock gate holds it while the
* converter tracks.
vclk clk_source 0 PWL(0 0 {period / 4 - edge / 2} 0 {period / 4 + edge / 2} {vdd}
+ {3 * period / 4 - edge / 2} {vdd} {3 * period / 4 + edge / 2} 0
+ {5 * period / 4 - edge / 2} 0 {5 * period / 4 + edge / 2} {vdd}
+ {7 * period / 4 - edge / 2} {vdd} {7 * period / 4 + edge / 2} 0
+ {9 * period / 4 - edge / 2} 0 {9 * period / 4 + edge / 2} {vdd})
rclk clk_source clk 50
vtrack track_source 0 {vdd}
rtrack track_source track 1k
vamp amp_source 0 0
ramp amp_source amp 1k
vbank bank_source 0 0
rbank bank_source bank 1k
vlatch latch_en 0 0
rfinal final 0 1k

* VIN levels 0.2 to 1.2 V, each followed by a small step, through the source's impedance
vin vin_source 0 PWL(0 0.2
+ {first + 0 * slot} 0.2 {first + 0 * slot + settle} 0.2 {first + 0 * slot + settle + edge} {0.2 + dv}
+ {first + 1 * slot} {0.2 + dv} {first + 1 * slot + 1n} 0.3 {first + 1 * slot + settle} 0.3 {first + 1 * slot + settle + edge} {0.3 + dv}
+ {first + 2 * slot} {0.3 + dv} {first + 2 * slot + 1n} 0.4 {first + 2 * slot + settle} 0.4 {first + 2 * slot + settle + edge} {0.4 + dv}
+ {first + 3 * slot} {0.4 + dv} {first + 3 * slot + 1n} 0.5 {first + 3 * slot + settle} 0.5 {first + 3 * slot + settle + edge} {0.5 + dv}
+ {first + 4 * slot} {0.5 + dv} {first + 4 * slot + 1n} 0.6 {first + 4 * slot + settle} 0.6 {first + 4 * slot + settle + edge} {0.6 + dv}
+ {first + 5 * slot} {0.6 + dv} {first + 5 * slot + 1n} 0.7 {first + 5 * slot + settle} 0.7 {first + 5 * slot + settle + edge} {0.7 + dv}
+ {first + 6 * slot} {0.7 + dv} {first + 6 * slot + 1n} 0.8 {first + 6 * slot + settle} 0.8 {first + 6 * slot + settle + edge} {0.8 + dv}
+ {first + 7 * slot} {0.8 + dv} {first + 7 * slot + 1n} 0.9 {first + 7 * slot + settle} 0.9 {first + 7 * slot + settle + edge} {0.9 + dv}
+ {first + 8 * slot} {0.9 + dv} {first + 8 * slot + 1n} 1.0 {first + 8 * slot + settle} 1.0 {first + 8 * slot + settle + edge} {1.0 + dv}
+ {first + 9 * slot} {1.0 + dv} {first + 9 * slot + 1n} 1.1 {first + 9 * slot + settle} 1.1 {first + 9 * slot + settle + edge} {1.1 + dv}
+ {first + 10 * slot} {1.1 + dv} {first + 10 * slot + 1n} 1.2 {first + 10 * slot + settle} 1.2 {first + 10 * slot + settle + edge} {1.2 + dv})
rin vin_source vin 500

* highest threshold
rtrim4 trim4 vdd 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 vdd 1k
rtrim1 trim1 vdd 1k
rtrim0 trim0 vdd 1k

* residue stage and its next stage, wired as in adc_core
xresidue vin out vx ta tb vcm vthr vcm vrefp vrefn clk track amp bank d_hi d_lo
+ qa_hi qa_lo qb_hi qb_lo ibias vdd 0 residue_stage
xladder vrefp vrefn trim4 trim3 trim2 trim1 trim0 vthr vtl vmid vth vdd 0 trim_ladder
xsubadc out vtl vmid vth clk latch_en final d_hi d_lo vdd 0 sub_adc

* wire estimates of adc_core
cwire_out_subadc out 0 15f
cwire_vthr vthr 0 10f
cwire_vtl vtl 0 8f
cwire_vth vth 0 8f
cwire_vmid vmid 0 8f

* digit outputs
cqa_hi qa_hi 0 20f
cqa_lo qa_lo 0 20f
cqb_hi qb_hi 0 20f
cqb_lo qb_lo 0 20f

.save v(vin_source) v(vin) v(out) v(clk) v(vdd) v(xresidue.xsampling.in) v(xresidue.xsampling.in_n)
.tran 20p {first + 11 * slot} 0 0.1n

.control
set num_threads=1
run

* S_in's turn-off after the sampling edge
let half = supply / 2
let t_clock = -1
let t_open = -1
meas tran t_clock when v(clk)=$&half rise=2
meas tran t_open when v(xresidue.xsampling.in)=$&half fall=1 td=$&t_clock
if t_open le t_clock or t_open gt t_clock + 10n
  echo "error: S_in does not open after the sampling edge"
  quit 1
end
let sin_off_ns = (t_open - t_clock) * 1e9

* Each step of VIN is followed to 63.2 % of the way from OUT's level just before it to OUT's
* level at the window's end.
let tau_max = 0
let tau_min = 1
let level = 0
while level lt 11
  let t_step = first_step + level * slot_length
  let t_before = t_step - 0.1n
  let t_end = t_step + window_length
  let out_before = -1
  let out_end = -1
  meas tran out_before find v(out) at=$&t_before
  meas tran out_end find v(out) at=$&t_end
  let rise = out_end - out_before
  if rise lt 0.9 * step_size or rise gt 1.1 * step_size
    echo "error: OUT moved by $&rise V for a step of $&step_size V"
    quit 1
  end
  let target = out_before + 0.632 * rise
  let t_cross = 0
  meas tran t_cross when v(out)=$&target rise=1 td=$&t_step
  let tau = t_cross - t_step - step_edge / 2
  if tau le 0 or tau ge window_length
    echo "error: OUT does not follow the step at level $&level"
    quit 1
  end
  let tau_ns = tau * 1e9
  echo "VIN $&out_before V: tau $&tau_ns ns"
  if tau gt tau_max
    let tau_max = tau
  end
  if tau lt tau_min
    let tau_min = tau
  end
  let level = level + 1
end

let tracking_tau_max_ns = tau_max * 1e9
let tracking_tau_min_ns = tau_min * 1e9
let tracking_spread_ns = (tau_max - tau_min) * 1e9

* largest voltage between two terminals of S_in's devices, VSS being the NMOS body
let gate_n = v(xresidue.xsampling.in)
let gate_p = v(xresidue.xsampling.in_n)
let supply_node = v(vdd)
let input_node = v(vin)
let output_node = v(out)
let sin_terminal_max_v = 0
foreach pair gate_n-output_node gate_n-input_node gate_n output_node-input_node output_node input_node gate_p-output_node gate_p-input_node supply_node-gate_p supply_node-output_node supply_node-input_node
  let span = vecmax(abs($pair))
  if span gt sin_terminal_max_v
    let sin_terminal_max_v = span
    set widest = $pair
  end
end

echo "tracking_tau_max_ns = $&tracking_tau_max_ns"
echo "tracking_tau_min_ns = $&tracking_tau_min_ns"
echo "tracking_spread_ns = $&tracking_spread_ns"
echo "sin_off_ns = $&sin_off_ns"
echo "sin_terminal_max_v = $&sin_terminal_max_v"
echo "widest terminal pair: $widest"
rusage all
.endc
.end
