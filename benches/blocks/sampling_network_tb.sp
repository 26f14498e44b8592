sampling_network block testbench
* Run from a folder that holds corner.spice, a copy of one corner header.
* One conversion frame: track in periods 0 to 10, amplify with banks A, B, A, B, A, B, A in
* periods 11 to 17 on fixed digits +1, -1, 0, +1, 0, -1, +1, then two idle periods.
.include corner.spice
.include ../../circuits/sampling_network.spice

.param tseq=0.8n
* Digits settle 1.2 ns after the edge at tt, 1.7 ns at slow_cold and 0.9 ns at fast_hot.
.param tdig={vdd > 1.9 ? 0.9n : (vdd < 1.7 ? 1.7n : 1.2n)}
.param rsig=200

* supply and references
VDD vdd 0 {vdd}
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
VCM vcm_src 0 {vcm}
RREFP refp_src refp 50
RREFN refn_src refn 50
RVCM vcm_src vcm 50

* clock, first rising edge at 5 ns
VCLK clk_src 0 pulse(0 {vdd} 5n 150p 150p 24.85n 50n)
RCLK clk_src clk {rsig}

* sequencer and sub-ADC outputs
VTRACK track_src 0 pwl(0 0 {5n+tseq} 0 {5n+tseq+150p} {vdd} {555n+tseq} {vdd} {555n+tseq+150p} 0)
VAMP amp_src 0 pwl(0 0 {555n+tseq} 0 {555n+tseq+150p} {vdd} {905n+tseq} {vdd} {905n+tseq+150p} 0)
VBANK bank_src 0 pwl(0 0 {605n+tseq} 0 {605n+tseq+150p} {vdd} {655n+tseq} {vdd}
+ {655n+tseq+150p} 0 {705n+tseq} 0 {705n+tseq+150p} {vdd} {755n+tseq} {vdd} {755n+tseq+150p} 0
+ {805n+tseq} 0 {805n+tseq+150p} {vdd} {855n+tseq} {vdd} {855n+tseq+150p} 0)
VD_HI d_hi_src 0 pwl(0 0 {5n+tdig} 0 {5n+tdig+150p} {vdd} {605n+tdig} {vdd} {605n+tdig+150p} 0
+ {705n+tdig} 0 {705n+tdig+150p} {vdd} {755n+tdig} {vdd} {755n+tdig+150p} 0 {855n+tdig} 0
+ {855n+tdig+150p} {vdd} {905n+tdig} {vdd} {905n+tdig+150p} 0)
VD_LO d_lo_src 0 pwl(0 0 {555n+tdig} 0 {555n+tdig+150p} {vdd} {605n+tdig} {vdd}
+ {605n+tdig+150p} 0 {655n+tdig} 0 {655n+tdig+150p} {vdd} {805n+tdig} {vdd} {805n+tdig+150p} 0
+ {855n+tdig} 0 {855n+tdig+150p} {vdd} {905n+tdig} {vdd} {905n+tdig+150p} 0)
RTRACK track_src track {rsig}
RAMP amp_src amp {rsig}
RBANK bank_src bank {rsig}
RD_HI d_hi_src d_hi {rsig}
RD_LO d_lo_src d_lo {rsig}

* input
* At 0.8523 V every residue of the fixed digit sequence stays within 0.2 to 1.2 V.
.param vin_level=0.8523
VVIN vin_src 0 {vin_level}
RVIN vin_src vin {rsig}

* The top plates sample on VCM, so VTOP shares the 50 ohm VCM reference with the bottom plates.
* VX returns to VTHR between frames, here the same VCM source.
XDUT vin out vx ta tb vcm vcm vcm refp refn clk track amp bank d_hi d_lo
+ preset az qa_hi qa_lo qb_hi qb_lo vdd 0 sampling_network

* loads: comparator gate on VX, sub-ADC and charging-source drains and wiring on OUT,
* preset and latch inputs of the other blocks on the digital outputs
CVX vx 0 20f
COUT out 0 200f
CPRE preset 0 20f
CQAH qa_hi 0 20f
CQAL qa_lo 0 20f
CQBH qb_hi 0 20f
CQBL qb_lo 0 20f

* Charging stand-in: from 5 ns to 45 ns of every amplify period, once PRESET has fallen, a
* servo moves OUT until VX sits at 0.70 V, as the comparator and charging sources would. Smooth
* limits keep the servo below 0.2 mA and OUT within -0.1 to 1.45 V, so the solver never meets a
* corner.
VWIN window 0 pwl(0 0 560n 0 560.1n 1 600n 1 600.1n 0 610n 0 610.1n 1 650n 1 650.1n 0 660n 0
+ 660.1n 1 700n 1 700.1n 0 710n 0 710.1n 1 750n 1 750.1n 0 760n 0 760.1n 1 800n 1 800.1n 0 810n 0
+ 810.1n 1 850n 1 850.1n 0 860n 0 860.1n 1 900n 1 900.1n 0)
BCHG 0 out i = v(window) * 0.5 * (1 - tanh((v(preset) - {vdd/2}) / 0.05)) * 0.2m * tanh((0.7 - v(vx)) / 0.2)
BCLAMP 0 out i = (max(-0.1 - v(out), 0) - max(v(out) - 1.45, 0)) / 100

.save v(vdd) vdd#branch v(clk) v(out) v(vx) v(ta) v(tb) v(vcm) v(preset) v(qa_hi) v(qa_lo) v(qb_hi) v(qb_lo)
+ v(xdut.brk) v(xdut.load) v(xdut.tap_w)
+ v(xdut.bot_out_a) v(xdut.bot_p_a) v(xdut.bot_m_a) v(xdut.bot_n_a) v(xdut.bot_out_b) v(xdut.bot_p_b)
+ v(xdut.bot_m_b) v(xdut.bot_n_b) v(xdut.top_b_n) v(xdut.vx_a_n) v(xdut.vx_b_n) v(xdut.vx_top_n)
+ v(xdut.bot_a) v(xdut.bot_b) v(xdut.top_a_n) v(amp) v(vin)

.control
set num_threads=1
tran 10p 1010n 0 100p
let half = v(vdd)[0] / 2
let period = 50n
let fail = 0

* phase timing at the edge that starts period 12 (bank B amplifies)
let te = 5n + 12 * period
let tlo = te - 1n
meas tran t_clk when v(clk)=$&half rise=1 from=$&tlo
meas tran t_brk_r when v(xdut.brk)=$&half rise=1 from=$&tlo
meas tran t_brk_f when v(xdut.brk)=$&half fall=1 from=$&tlo
meas tran t_pre_r when v(preset)=$&half rise=1 from=$&tlo
meas tran t_pre_f when v(preset)=$&half fall=1 from=$&tlo
meas tran t_load when v(xdut.load)=$&half rise=1 from=$&tlo
meas tran t_load_f when v(xdut.load)=$&half fall=1 from=$&tlo
let brk_start_ns = (t_brk_r - t_clk) * 1e9
let brk_end_ns = (t_brk_f - t_clk) * 1e9
let brk_width_ns = (t_brk_f - t_brk_r) * 1e9
let preset_start_ns = (t_pre_r - t_clk) * 1e9
let preset_end_ns = (t_pre_f - t_clk) * 1e9
let load_open_ns = (t_load - t_clk) * 1e9
let load_close_ns = (t_load_f - t_clk) * 1e9
if t_brk_r lt te - 0.5n or t_brk_r gt te + 1n or t_pre_f lt t_pre_r or t_pre_r lt t_brk_f or t_load_f lt t_load or t_load_f gt t_pre_f
  echo "error: phase edges missing or out of order"
  let fail = 1
end
echo "brk_start_ns = $&brk_start_ns"
echo "brk_end_ns = $&brk_end_ns"
echo "brk_width_ns = $&brk_width_ns"
echo "load_open_ns = $&load_open_ns"
echo "load_close_ns = $&load_close_ns"
echo "preset_start_ns = $&preset_start_ns"
echo "preset_end_ns = $&preset_end_ns"

* VX kick when bank A leaves VX at the start of period 12
let tv0 = te - 0.5n
let tv1 = t_brk_r + 0.5n
meas tran vx0 find v(vx) at=$&tv0
meas tran vx1 find v(vx) at=$&tv1
let vx_kick_mv = (vx1 - vx0) * 1e3
echo "vx_kick_mv = $&vx_kick_mv"

* preset in the amplify period that starts with the highest OUT
let k = 12
let out_before = 0
let kp = 12
while k lt 18
  let tk = 5n + k * period - 1n
  meas tran vk find v(out) at=$&tk
  if vk gt out_before
    let out_before = vk
    let kp = k
  end
  let k = k + 1
end
let tk = 5n + kp * period - 1n
meas tran tp_r when v(preset)=$&half rise=1 from=$&tk
meas tran tp_f when v(preset)=$&half fall=1 from=$&tk
let tpf = tp_f - 20p
meas tran out_preset find v(out) at=$&tpf
let out_preset_mv = out_preset * 1e3
if tp_f lt tp_r or tp_r gt tk + 5n
  echo "error: no PRESET pulse in period $&kp"
  let fail = 1
end
echo "out_before_preset_v = $&out_before"
echo "out_after_preset_mv = $&out_preset_mv"

* Sampling error at the start of periods 11 to 17: the bank that starts amplifying opens its top
* plate on VCM, and its held charge (top plate minus OUT, bottom plate still on OUT) is compared
* with the tracked one just before the window opens, once the kicks of S_in and the amplifying
* bank have settled. Period 11 samples VIN, the later ones sample OUT. Samples taken while the
* stand-in holds OUT at a limit are printed but left out of the extremes, because there the
* limit drives OUT, which a real OUT never sees.
let k = 11
let sample_error_max_mv = -1e3
let sample_error_min_mv = 1e3
let hold_drift_worst_uv = 0
while k lt 18
  let tk = 5n + k * period
  let tpre = tk - 0.5n
  meas tran tw_k when v(xdut.tap_w)=$&half rise=1 from=$&tpre
  if k % 2 = 1
    meas tran ts_open when v(xdut.top_a_n)=$&half rise=1 from=$&tpre
    let held = v(ta) - v(out)
  else
    meas tran ts_open when v(xdut.top_b_n)=$&half rise=1 from=$&tpre
    let held = v(tb) - v(out)
  end
  if ts_open lt tpre or ts_open gt tk + 1n or tw_k lt ts_open + 0.7n or tw_k gt tk + 3n
    echo "error: top plate opening or window missing in period $&k"
    let fail = 1
  end
  let tracked = v(vcm) - v(out)
  let t1 = ts_open + 0.6n
  let t2 = tw_k - 50p
  meas tran q0 find tracked at=$&tpre
  meas tran q1 find held at=$&t1
  meas tran q2 find held at=$&t2
  meas tran level find v(out) at=$&tpre
  let err_mv = (q2 - q0) * 1e3
  let drift_uv = (q2 - q1) * 1e6
  echo "period $&k samples $&level V: error $&err_mv mV, drift $&drift_uv uV"
  if level gt 0.1 and level lt 1.4
    if err_mv gt sample_error_max_mv
      let sample_error_max_mv = err_mv
    end
    if err_mv lt sample_error_min_mv
      let sample_error_min_mv = err_mv
    end
  end
  if abs(drift_uv) gt abs(hold_drift_worst_uv)
    let hold_drift_worst_uv = drift_uv
  end
  if k = 11
    let sample_error_mv = err_mv
  end
  let k = k + 1
end
let sample_error_spread_mv = sample_error_max_mv - sample_error_min_mv
echo "sample_error_mv = $&sample_error_mv"
echo "sample_error_max_mv = $&sample_error_max_mv"
echo "sample_error_min_mv = $&sample_error_min_mv"
echo "sample_error_spread_mv = $&sample_error_spread_mv"
echo "hold_drift_uv = $&hold_drift_worst_uv"

* digits and bottom plates, mid-period of every amplify period
let expect = vector(7)
let expect[0] = 1
let expect[1] = -1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = -1
let expect[6] = 1
let k = 0
let worst_bottom_mv = 0
let digit_errors = 0
let last_a = 9
let last_b = 9
while k lt 7
  let tm = 5n + (11 + k) * period + 35n
  meas tran qah find v(qa_hi) at=$&tm
  meas tran qal find v(qa_lo) at=$&tm
  meas tran qbh find v(qb_hi) at=$&tm
  meas tran qbl find v(qb_lo) at=$&tm
  meas tran vba find v(xdut.bot_a) at=$&tm
  meas tran vbb find v(xdut.bot_b) at=$&tm
  meas tran vo find v(out) at=$&tm
  let da = (qah gt half) + (qal gt half) - 1
  let db = (qbh gt half) + (qbl gt half) - 1
  let vexp = 0.7 + 0.5 * expect[k]
  if k % 2 = 0
    let last_a = expect[k]
    let berr = abs(vba - vexp)
    let oerr = abs(vbb - vo)
  else
    let last_b = expect[k]
    let berr = abs(vbb - vexp)
    let oerr = abs(vba - vo)
  end
  if da ne last_a and last_a lt 9
    let digit_errors = digit_errors + 1
  end
  if db ne last_b and last_b lt 9
    let digit_errors = digit_errors + 1
  end
  if berr gt worst_bottom_mv / 1e3
    let worst_bottom_mv = berr * 1e3
  end
  if oerr gt worst_bottom_mv / 1e3
    let worst_bottom_mv = oerr * 1e3
  end
  let k = k + 1
end
echo "digit_errors = $&digit_errors"
echo "bottom_plate_error_mv = $&worst_bottom_mv"

* VCM disturbance at the sampling instants of periods 12 to 18
meas tran vtop_dc find v(vcm) at=500n
let k = 12
let vtop_worst_mv = 0
while k lt 19
  let tk = 5n + k * period
  meas tran vt find v(vcm) at=$&tk
  if abs(vt - vtop_dc) gt vtop_worst_mv / 1e3
    let vtop_worst_mv = abs(vt - vtop_dc) * 1e3
  end
  let k = k + 1
end
meas tran vtop_min min v(vcm) from=550n to=900n
let vtop_dip_mv = (vtop_dc - vtop_min) * 1e3
echo "vtop_error_at_sampling_mv = $&vtop_worst_mv"
echo "vtop_dip_mv = $&vtop_dip_mv"

* Break-before-make: a switch counts as closed from a quarter of the gate swing. No bank may
* have two bottom-plate switches closed, VX may have one path only, and TA or TB never joins
* VTOP and VX together. The latches have no reset, so the count starts after the first load.
let on_lo = 0.25 * v(vdd)[0]
let on_hi = 0.75 * v(vdd)[0]
let bank_a_on = (v(xdut.bot_out_a) gt on_lo) + (v(xdut.bot_p_a) gt on_lo) + (v(xdut.bot_m_a) gt on_lo) + (v(xdut.bot_n_a) gt on_lo)
let bank_b_on = (v(xdut.bot_out_b) gt on_lo) + (v(xdut.bot_p_b) gt on_lo) + (v(xdut.bot_m_b) gt on_lo) + (v(xdut.bot_n_b) gt on_lo)
let vx_on = (v(xdut.vx_a_n) lt on_hi) + (v(xdut.vx_b_n) lt on_hi) + (v(xdut.vx_top_n) lt on_hi)
let ta_both = (v(xdut.top_a_n) lt on_hi) * (v(xdut.vx_a_n) lt on_hi)
let tb_both = (v(xdut.top_b_n) lt on_hi) * (v(xdut.vx_b_n) lt on_hi)
let awake = time gt 10n
let bank_a_on = bank_a_on * awake
let bank_b_on = bank_b_on * awake
let vx_on = vx_on * awake
let ta_both = ta_both * awake
let tb_both = tb_both * awake
let overlaps = (vecmax(bank_a_on) gt 1) + (vecmax(bank_b_on) gt 1) + (vecmax(vx_on) gt 1) + vecmax(ta_both) + vecmax(tb_both)
echo "switch_overlaps = $&overlaps"

* supply current
meas tran idd avg vdd#branch from=5n to=1005n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
if fail gt 0 or digit_errors gt 0 or overlaps gt 0
  echo "error: sampling_network check failed"
end
wrdata sampling_network_tb.txt v(clk) v(xdut.brk) v(preset) v(out) v(ta) v(tb) v(vx) v(vcm) v(xdut.bot_a) v(xdut.bot_b) v(xdut.load)
.endc
.end
