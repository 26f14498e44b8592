trim_ladder block testbench
* Run from a folder that holds corner.spice, a copy of one corner header.
.include corner.spice
.include ../../circuits/trim_ladder.spice

* references and supply
VDD vdd 0 {vdd}
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
RREFP refp_src refp 10
RREFN refn_src refn 10

* trim word from one code value, stepped from 0 to 31 at 100 ns for the settling run
VCODE code 0 dc 0 pwl(0 0 100n 0 100.15n 31)
B0 t0_src 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 1) - 2 * floor(floor(v(code) + 0.5) / 2))
B1 t1_src 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
B2 t2_src 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
B3 t3_src 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
B4 t4_src 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
RT0 t0_src t0 200
RT1 t1_src t1 200
RT2 t2_src t2 200
RT3 t3_src t3 200
RT4 t4_src t4 200

XDUT refp refn t4 t3 t2 t1 t0 vthr vtl vmid vth vdd 0 trim_ladder

* comparator gate on VTHR, sub-ADC inputs on the taps
CVTHR vthr 0 20f
CVTL vtl 0 10f
CVMID vmid 0 10f
CVTH vth 0 10f

.control
set num_threads=1

* every code in DC
dc VCODE 0 31 1
let span = v(refp) - v(refn)
let shift = (v(vthr) - v(vmid)) / span
let steps = shift[1,31] - shift[0,30]
let step_mean = 1e3 * (shift[31] - shift[0]) / 31
let step_min = 1e3 * vecmin(steps)
let step_max = 1e3 * vecmax(steps)
let shift_code6 = 1e6 * (v(vthr)[6] - (v(refp)[6] + v(refn)[6]) / 2)
let iref_ua = -1e6 * i(VREFP)[0]
let vtl_v = v(vtl)[0]
let vmid_v = v(vmid)[0]
let vth_v = v(vth)[0]
if step_min lt 0.8
  echo "error: a trim step is missing or reversed"
else
  echo "iref_ua = $&iref_ua"
  echo "vtl_v = $&vtl_v"
  echo "vmid_v = $&vmid_v"
  echo "vth_v = $&vth_v"
  echo "step_mean_per_mille = $&step_mean"
  echo "step_min_per_mille = $&step_min"
  echo "step_max_per_mille = $&step_max"
  echo "vthr_code6_from_half_uv = $&shift_code6"
end

* settling of VTHR - VMID after a step from code 0 to code 31
tran 0.1n 1000n
let shift = v(vthr) - v(vmid)
let vfinal = shift[length(shift) - 1]
let verr = abs(shift - vfinal)
meas tran vstart find shift at=99n
meas tran tlast when verr=0.093m fall=last
let vstep_mv = 1e3 * (vfinal - vstart)
let settle_ns = 1e9 * (tlast - 100n)
if vstep_mv lt 25
  echo "error: VTHR - VMID did not reach code 31"
else
  echo "vthr_step_mv = $&vstep_mv"
  echo "vthr_settle_ns = $&settle_ns"
end
.endc
.end
