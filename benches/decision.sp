* decision: coarse and fine decisions of the residue stage at trim code 31
.include circuits/residue_stage.spice
.include circuits/trim_ladder.spice
.include circuits/sub_adc.spice

.param period = {1 / fclk}
.param edge = 100p
.param lag = 0.5n
.param ibias = 10u
.csparam clock_period = {period}

* supplies and references
vsupply vdd 0 {vdd}
vrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 50
vrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 50
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias {ibias}

* full-scale input: d1 = +1 puts the first residue at the top of the range
vin vin_source 0 {vrefp}
rin vin_source vin 500

* clock, edge k at (k + 1/4) periods
vclk clk_source 0 PULSE(0 {vdd} {period / 4 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
rclk clk_source clk 50

* sequence: track in periods 0 to 3, bank A amplifies in period 4, bank B in period 5
vtrack track_source 0 PWL(0 {vdd} {4.25 * period + lag} {vdd} {4.25 * period + lag + edge} 0)
vamp amp_source 0 PWL(0 0 {4.25 * period + lag} 0 {4.25 * period + lag + edge} {vdd}
+ {6.25 * period + lag} {vdd} {6.25 * period + lag + edge} 0)
vbank bank_source 0 PWL(0 0 {5.25 * period + lag} 0 {5.25 * period + lag + edge} {vdd})
vlatch latch_source 0 PWL(0 0 {3.25 * period + lag} 0 {3.25 * period + lag + edge} {vdd})
rtrack track_source track 1k
ramp amp_source amp 1k
rbank bank_source bank 1k
rlatch latch_source latch_en 1k
rfinal final 0 1k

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

.save v(vx) v(vthr) v(out) v(clk)
.tran 20p {6.25 * period} 0 0.2n

.control
run
wrdata decision_waves.txt v(out) v(vx) v(vthr) v(clk)
let start = 4.25 * clock_period
let stop = 5.25 * clock_period
* VX sits on VTHR until the preset pulls it down, and the coarse source may run briefly
* before the preset, so crossings count only once OUT has been preset. Every event must fall
* inside the amplify period, else a measure fails and the run is void.
let slope = deriv(v(out))
meas tran t_preset when v(out)=0.1 fall=1 td=$&start to=$&stop
meas tran t_up when v(vx)=v(vthr) rise=1 td=$&t_preset to=$&stop
meas tran t_down when v(vx)=v(vthr) fall=1 td=$&t_up to=$&stop
meas tran ramp_up find slope at=$&t_up
meas tran ramp_down find slope at=$&t_down
let half_up = ramp_up / 2
let half_down = ramp_down / 2
meas tran t_source_off when slope=$&half_up fall=1 td=$&t_up to=$&stop
meas tran t_sink_off when slope=$&half_down rise=1 td=$&t_down to=$&stop
meas tran out_trip find v(out) at=$&t_down
let settle = stop - 1n
meas tran out_final find v(out) at=$&settle
let coarse = (t_source_off - t_up) * 1e9
let fine = (t_sink_off - t_down) * 1e9
let overshoot = (out_trip - out_final) * 1e3
let fine_ramp = -ramp_down * 1e-6
echo "coarse_delay_ns = $&coarse"
echo "fine_delay_ns = $&fine"
echo "fine_overshoot_mv = $&overshoot"
echo "fine_ramp_v_per_us = $&fine_ramp"
echo "residue_v = $&out_final"
rusage all
.endc
.end
