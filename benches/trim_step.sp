* trim_step: residue of one amplify period at trim codes 31 and 0
.include circuits/residue_stage.spice
.include circuits/adc_core.spice

.param period = {1 / fclk}
.param edge = 100p
.param lag = 0.5n
.param ibias = 10u
.param trim = 31
.csparam clock_period = {period}
.csparam span = {vrefp - vrefn}

* supplies and references
vsupply vdd 0 {vdd}
vrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 50
vrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 50
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias {ibias}

* full-scale input, so d1 = +1 and the residue sits near the top of the range
vin vin_source 0 {vrefp}
rin vin_source vin 500

* clock, edge k at (k + 1/4) periods
vclk clk_source 0 PULSE(0 {vdd} {period / 4 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
rclk clk_source clk 50

* track until VTHR has settled (1.5 us), then bank A amplifies in period 30
vtrack track_source 0 PWL(0 {vdd} {30.25 * period + lag} {vdd} {30.25 * period + lag + edge} 0)
vamp amp_source 0 PWL(0 0 {30.25 * period + lag} 0 {30.25 * period + lag + edge} {vdd})
vlatch latch_source 0 PWL(0 0 {29.25 * period + lag} 0 {29.25 * period + lag + edge} {vdd})
rtrack track_source track 1k
ramp amp_source amp 1k
rbank bank 0 1k
rlatch latch_source latch_en 1k
rfinal final 0 1k

* trim word
vtrim4 trim4_source 0 {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}
vtrim3 trim3_source 0 {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}
vtrim2 trim2_source 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
vtrim1 trim1_source 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vtrim0 trim0_source 0 {vdd * (trim - 2 * floor(trim / 2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xcore vin vrefp vrefn vcm ibias clk track amp bank latch_en final
+ trim4 trim3 trim2 trim1 trim0 qa_hi qa_lo qb_hi qb_lo d_hi d_lo vdd 0 adc_core
cqa_hi qa_hi 0 20f
cqa_lo qa_lo 0 20f
cqb_hi qb_hi 0 20f
cqb_lo qb_lo 0 20f

.save v(xcore.vthr) v(xcore.out)
.tran 20p {31.25 * period} 0 0.2n

.control
let settled = 31.25 * clock_period - 1n
run
meas tran out_high find v(xcore.out) at=$&settled
meas tran vthr_high find v(xcore.vthr) at=$&settled
* the next run starts a new plot, so the first results are kept as text
set out_high = "$&out_high"
set vthr_high = "$&vthr_high"
alterparam trim = 0
reset
run
meas tran out_low find v(xcore.out) at=$&settled
meas tran vthr_low find v(xcore.vthr) at=$&settled
let lsb = span / 256
let step = ($out_high - out_low) / 31 / lsb
let factor = ($out_high - out_low) / ($vthr_high - vthr_low)
let vthr_step = ($vthr_high - vthr_low) / 31 * 1e3
echo "trim_step_lsb = $&step"
echo "vx_to_out_gain = $&factor"
echo "vthr_step_mv = $&vthr_step"
echo "residue_high_v = $out_high"
.endc
.end
