* power_up: settling of VTHR, the charging sources' bias and the comparator's zeroing after VDD rises
* Inner nets carry the drawn stage's flat names (xcharging_vcp), since the converter simulates it extracted.
.include circuits/residue_stage.spice
.include circuits/adc_core.spice

.param period = {1 / fclk}
.param edge = 100p
.param ibias = 10u
.csparam tstop = 3u
.csparam clock_period = {period}
.csparam half_vdd = {vdd / 2}

* supply ramp as in the convert bench, references already up
vsupply vdd_source 0 PWL(0 0 100n {vdd})
rsupply vdd_source vdd 0.5
vrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 50
vrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 50
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias {ibias}

* idle stage with the clock running: RST_N is held low, so the core's clock gate passes every
* edge and each level can be read where a zeroing window ends. With RST_N high the idle clock
* would rest low, and the first frame would zero the comparator for ten periods without a break.
vclk clk_source 0 PULSE(0 {vdd} {period / 4 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
rclk clk_source clk 50
rtrack track 0 1k
ramp amp 0 1k
rbank bank 0 1k
rlatch latch_en 0 1k
rfinal final 0 1k
rrst rst_n 0 1k
rstart start 0 1k
rvalid valid 0 1k
rbusy busy 0 1k
vin vin_source 0 {vcm}
rin vin_source vin 500

* zero-shift trim code, 16
rtrim4 trim4 vdd 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xcore vin vrefp vrefn vcm ibias clk start rst_n track amp bank latch_en final valid busy
+ trim4 trim3 trim2 trim1 trim0 qa_hi qa_lo qb_hi qb_lo d_hi d_lo vdd 0 adc_core
cqa_hi qa_hi 0 20f
cqa_lo qa_lo 0 20f
cqb_hi qb_hi 0 20f
cqb_lo qb_lo 0 20f

.save v(xcore.vthr) v(xcore.vmid) v(xcore.xresidue.xcharging_vcn) v(xcore.xresidue.xcharging_vcn_lo)
+ v(xcore.xresidue.xcharging_vcp)
+ v(xcore.xresidue.xcomparator_gt) v(xcore.xresidue.xcomparator_o) v(xcore.xresidue.az)
.tran 0.1n 3u 0 0.5n

.control
set num_threads=1
run
* Every level is read where a zeroing window ends, the instant at which the comparator stores
* its threshold. VTHR carries about 0.6 mV of ripple from the comparator and VX's switch within
* every period, and the bias lines pick up the clock through the drawn wiring, so a level judged
* at every instant would never settle. VTHR must come within 0.2 mV (about 0.1 LSB at the
* input), the comparator's stored level within 0.5 mV, VCN and VCN_LO within 1 mV and VCP within
* 5 mV of where they are at the last window.
let stored = v(xcore.xresidue.xcomparator_gt) - v(xcore.xresidue.xcomparator_o)
meas tran t_last when v(xcore.xresidue.az)=$&half_vdd fall=last
meas tran vthr_final find v(xcore.vthr) at=$&t_last
meas tran stored_final find stored at=$&t_last
meas tran vcn_final find v(xcore.xresidue.xcharging_vcn) at=$&t_last
meas tran vcn_lo_final find v(xcore.xresidue.xcharging_vcn_lo) at=$&t_last
meas tran vcp_final find v(xcore.xresidue.xcharging_vcp) at=$&t_last
let windows = floor(tstop / clock_period) - 2
let vthr_settled = 0
let stored_settled = 0
let vcn_settled = 0
let vcn_lo_settled = 0
let vcp_settled = 0
let window = 1
while window le windows
  meas tran t_end when v(xcore.xresidue.az)=$&half_vdd fall=$&window
  meas tran vthr_end find v(xcore.vthr) at=$&t_end
  meas tran stored_end find stored at=$&t_end
  meas tran vcn_end find v(xcore.xresidue.xcharging_vcn) at=$&t_end
  meas tran vcn_lo_end find v(xcore.xresidue.xcharging_vcn_lo) at=$&t_end
  meas tran vcp_end find v(xcore.xresidue.xcharging_vcp) at=$&t_end
  if abs(vthr_end - vthr_final) gt 0.2m
    let vthr_settled = t_end
  end
  if abs(stored_end - stored_final) gt 0.5m
    let stored_settled = t_end
  end
  if abs(vcn_end - vcn_final) gt 1m
    let vcn_settled = t_end
  end
  if abs(vcn_lo_end - vcn_lo_final) gt 1m
    let vcn_lo_settled = t_end
  end
  if abs(vcp_end - vcp_final) gt 5m
    let vcp_settled = t_end
  end
  let window = window + 1
end

let vthr_us = vthr_settled * 1e6
let vcn_us = vcn_settled * 1e6
let vcn_lo_us = vcn_lo_settled * 1e6
let stored_us = stored_settled * 1e6
let vcp_us = vcp_settled * 1e6
let settle = max(max(max(vthr_us, vcn_us), max(vcn_lo_us, stored_us)), vcp_us)
echo "vthr_settle_us = $&vthr_us"
echo "vcn_settle_us = $&vcn_us"
echo "vcn_lo_settle_us = $&vcn_lo_us"
echo "zeroing_settle_us = $&stored_us"
echo "vcp_settle_us = $&vcp_us"
echo "settle_us = $&settle"
echo "vthr_v = $&vthr_final"
echo "vcn_lo_v = $&vcn_lo_final"
rusage all
.endc
.end
