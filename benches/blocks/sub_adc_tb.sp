sub_adc decision time, kickback, offset and current

.param tclk={1/fclk}
.param vtl={vrefn+0.375*(vrefp-vrefn)} vmid={vrefn+0.5*(vrefp-vrefn)} vth={vrefn+0.625*(vrefp-vrefn)}
.csparam tclk={1/fclk}
.csparam supply={vdd}
.csparam mismatch={MC_MM_SWITCH}
.csparam threshold_lo={vtl} threshold_mid={vmid} threshold_hi={vth}
.param shift_hi=0 shift_lo=0 shift_mid=0

* The latches regenerate in tens of ps. With the default trtol of 7 ngspice steps
* over a whole decision and settles it wrongly at up to 20 mV of overdrive.
.option trtol=1

* supplies, the decision instance on its own source
vdd vdd 0 {vdd}
vdd_dec vdd_dec 0 {vdd}
vss vss 0 0

* clock through 200 ohm with 100 ps edges, rising at tclk/2 + k tclk
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 200

* LATCH_EN and FINAL of the decision instance move 0.8 ns after an edge, as the sequencer's may
ven en_src 0 pwl(0 {vdd} {tclk/2+16*tclk+0.8n} {vdd} {tclk/2+16*tclk+0.95n} 0
+ {tclk/2+18*tclk+0.8n} 0 {tclk/2+18*tclk+0.95n} {vdd})
ren en_src en 200
vfinal final_src 0 pwl(0 0 {tclk/2+12*tclk+0.8n} 0 {tclk/2+12*tclk+0.95n} {vdd}
+ {tclk/2+16*tclk+0.8n} {vdd} {tclk/2+16*tclk+0.95n} 0)
rfinal final_src final 200
vhigh high_src 0 {vdd}
rhigh high_src high 200
vlow low_src 0 0
rlow low_src low 200

* ladder taps, 20k Thevenin with 0.8 pF (stand-in for the trim ladder)
vtl_src vtl_src 0 {vtl}
vmid_src vmid_src 0 {vmid}
vth_src vth_src 0 {vth}
rtl_dec vtl_src vtl_dec 20k
ctl_dec vtl_dec 0 0.8p
rmid_dec vmid_src vmid_dec 20k
cmid_dec vmid_dec 0 0.8p
rth_dec vth_src vth_dec 20k
cth_dec vth_dec 0 0.8p
rtl_rhi vtl_src vtl_rhi 20k
ctl_rhi vtl_rhi 0 0.8p
rmid_rhi vmid_src vmid_rhi 20k
cmid_rhi vmid_rhi 0 0.8p
rth_rhi vth_src vth_rhi 20k
cth_rhi vth_rhi 0 0.8p
rtl_rlo vtl_src vtl_rlo 20k
ctl_rlo vtl_rlo 0 0.8p
rmid_rlo vmid_src vmid_rlo 20k
cmid_rlo vmid_rlo 0 0.8p
rth_rlo vth_src vth_rlo 20k
cth_rlo vth_rlo 0 0.8p
rtl_rmid vtl_src vtl_rmid 20k
ctl_rmid vtl_rmid 0 0.8p
rmid_rmid vmid_src vmid_rmid 20k
cmid_rmid vmid_rmid 0 0.8p
rth_rmid vth_src vth_rmid 20k
cth_rmid vth_rmid 0 0.8p

* decision instance
* OUT steps in each low clock phase: 1, 10 and 100 mV about VTH and VTL, then 1 mV about VMID
* with FINAL after two edges for VMID to settle, then LATCH_EN low for two edges. 0.72 pF stands for the residue
* node and 20 fF for each reader.
vout_dec out_dec_src 0 pwl(
+ 0 {vth+shift_hi-100m} {1*tclk} {vth+shift_hi-100m} {1*tclk+1n} {vth+shift_hi+1m} {2*tclk} {vth+shift_hi+1m} {2*tclk+1n} {vth+shift_hi-1m}
+ {3*tclk} {vth+shift_hi-1m} {3*tclk+1n} {vth+shift_hi+10m} {4*tclk} {vth+shift_hi+10m} {4*tclk+1n} {vth+shift_hi-10m} {5*tclk} {vth+shift_hi-10m} {5*tclk+1n} {vth+shift_hi+100m}
+ {6*tclk} {vth+shift_hi+100m} {6*tclk+1n} {vth+shift_hi-100m} {7*tclk} {vth+shift_hi-100m} {7*tclk+1n} {vtl+shift_lo-1m} {8*tclk} {vtl+shift_lo-1m} {8*tclk+1n} {vtl+shift_lo+1m}
+ {9*tclk} {vtl+shift_lo+1m} {9*tclk+1n} {vtl+shift_lo-10m} {10*tclk} {vtl+shift_lo-10m} {10*tclk+1n} {vtl+shift_lo+10m} {11*tclk} {vtl+shift_lo+10m} {11*tclk+1n} {vtl+shift_lo-100m}
+ {12*tclk} {vtl+shift_lo-100m} {12*tclk+1n} {vtl+shift_lo+100m} {13*tclk} {vtl+shift_lo+100m} {13*tclk+1n} {vmid+shift_mid+100m} {14*tclk} {vmid+shift_mid+100m} {14*tclk+1n} {vmid+shift_mid+100m}
+ {15*tclk} {vmid+shift_mid+100m} {15*tclk+1n} {vmid+shift_mid-1m} {16*tclk} {vmid+shift_mid-1m} {16*tclk+1n} {vmid+shift_mid+1m} {17*tclk} {vmid+shift_mid+1m} {17*tclk+1n} {vth+shift_hi+100m}
+ {18*tclk} {vth+shift_hi+100m} {18*tclk+1n} {vth+shift_hi+100m} {19*tclk} {vth+shift_hi+100m} {19*tclk+1n} {vth+shift_hi+100m} {20*tclk} {vth+shift_hi+100m} {20*tclk+1n} {vtl+shift_lo-100m})
* The source lets go of OUT 5 ns before each edge, because in the converter OUT is held
* by capacitance alone at the strobe and the kick then shifts the trip point.
vhold_dec hold_dec 0 pulse(0 1 0 100p 100p 20n {tclk})
sdec out_dec_src out_dec hold_dec 0 bench_switch
.model bench_switch sw vt=0.5 vh=0 ron=500 roff=1e12
cout_dec out_dec 0 0.72p
xdec out_dec vtl_dec vmid_dec vth_dec clk en final d_hi d_lo vdd_dec vss sub_adc
cd_hi d_hi 0 20f
cd_lo d_lo 0 20f

* ramp instances for offset and kickback
* OUT sits on 0.72 pF fed through 10 Meg, so a kick stays on it. The source leads
* by the RC lag, so OUT ramps one step a period and crosses its threshold at edge 30.
* The step is 1.5 mV (+-45 mV) with mismatch and 0.5 mV (+-15 mV) without.
.param ramp_step=1.5m
.param lag={ramp_step/tclk*10meg*0.72p}
vout_rhi out_rhi_src 0 pwl(0 {vth-30*ramp_step} 1p {vth-30*ramp_step+lag} {61*tclk} {vth+31*ramp_step+lag})
rout_rhi out_rhi_src out_rhi 10meg
cout_rhi out_rhi 0 0.72p
xrhi out_rhi vtl_rhi vmid_rhi vth_rhi clk high low dh_rhi dl_rhi vdd vss sub_adc
vout_rlo out_rlo_src 0 pwl(0 {vtl-30*ramp_step} 1p {vtl-30*ramp_step+lag} {61*tclk} {vtl+31*ramp_step+lag})
rout_rlo out_rlo_src out_rlo 10meg
cout_rlo out_rlo 0 0.72p
xrlo out_rlo vtl_rlo vmid_rlo vth_rlo clk high low dh_rlo dl_rlo vdd vss sub_adc
vout_rmid out_rmid_src 0 pwl(0 {vmid-30*ramp_step} 1p {vmid-30*ramp_step+lag} {61*tclk} {vmid+31*ramp_step+lag})
rout_rmid out_rmid_src out_rmid 10meg
cout_rmid out_rmid 0 0.72p
xrmid out_rmid vtl_rmid vmid_rmid vth_rmid clk high high dh_rmid dl_rmid vdd vss sub_adc
cdh_rhi dh_rhi 0 20f
cdl_rhi dl_rhi 0 20f
cdh_rlo dh_rlo 0 20f
cdl_rlo dl_rlo 0 20f
cdh_rmid dh_rmid 0 20f
cdl_rmid dl_rmid 0 20f

.save v(clk) v(d_hi) v(d_lo) v(xdec.strobe) i(vdd_dec) v(out_rhi) v(out_rlo) v(out_rmid)
+ v(dh_rhi) v(dl_rlo) v(dl_rmid)

.control
set num_threads=1

* pass 1: ramps for offset and kickback, decisions at 100 mV and the enable logic
if mismatch = 0
  alterparam ramp_step = 0.5m
  reset
  set half_step = 0.25m
else
  set half_step = 0.75m
end
let stop = 61*tclk
tran 20p $&stop 0 100p
let half = supply/2
let failed = 0

* offset: OUT at the edge after which the output stays high, less half a step
let offsets = vector(3)*0
let kicks = vector(3)*0
let residuals = vector(3)*0
let index = 0
foreach node out_rhi out_rlo out_rmid
  if index = 0
    set output = dh_rhi
  end
  if index = 1
    set output = dl_rlo
  end
  if index = 2
    set output = dl_rmid
  end
  let from = tclk/2 + 0.5*tclk
  let rise_at = -1
  meas tran rise_at when v($output)=half rise=last from=$&from to=$&stop
  let first = floor((rise_at - tclk/2)/tclk)
  if rise_at < 0 | first < 2
    let failed = failed + 1
    echo "offset at $output beyond the ramp"
  end
  let sample_at = tclk/2 + first*tclk - 0.2n
  let level = -1
  meas tran level find v($node) at=$&sample_at
  let offsets[index] = level - $half_step

  * kick at every edge of the ramp: excursion within 3 ns, and what is left 6 ns on
  let k = 1
  while k <= 59
    let edge = tclk/2 + k*tclk
    let before_at = edge - 0.2n
    let to = edge + 3n
    let after_at = edge + 6n
    let before = -1
    let high = -1
    let low = -1
    let after = -1
    meas tran before find v($node) at=$&before_at
    meas tran high max v($node) from=$&edge to=$&to
    meas tran low min v($node) from=$&edge to=$&to
    meas tran after find v($node) at=$&after_at
    if before < 0 | high < 0 | low < 0 | after < 0
      let failed = failed + 1
    end
    if high - before > kicks[index]
      let kicks[index] = high - before
    end
    if before - low > kicks[index]
      let kicks[index] = before - low
    end
    if abs(after - before) > residuals[index]
      let residuals[index] = abs(after - before)
    end
    let k = k + 1
  end
  let index = index + 1
end
let offset_hi = offsets[0] - threshold_hi
let offset_lo = offsets[1] - threshold_lo
let offset_mid = offsets[2] - threshold_mid
let offset_hi_mv = offset_hi/1m
let offset_lo_mv = offset_lo/1m
let offset_mid_mv = offset_mid/1m
let kickback_mv = vecmax(kicks)/1m
let kick_residual_mv = vecmax(residuals)/1m

* supply current of the decision instance, with and without a strobe
let from = tclk/2 + tclk
let to = from + tclk
let strobed = 1
meas tran strobed avg i(vdd_dec) from=$&from to=$&to
let from = tclk/2 + 17*tclk
let to = from + tclk
let idle = 1
meas tran idle avg i(vdd_dec) from=$&from to=$&to
if strobed > 0 | idle > 0
  let failed = failed + 1
end
let current_ua = -strobed/1u
let idle_current_ua = -idle/1u

* logic levels after the edges that no offset within the ramp can flip
compose expect_hi values 0 1 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0
compose expect_lo values 1 1 1 1 1 1 1 0 1 0 1 0 1 1 1 0 1 1 1 1 0
compose robust_hi values 1 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose robust_lo values 1 0 0 0 0 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1
let errors = 0
let k = 0
while k <= 20
  let probe = tclk/2 + k*tclk + 10n
  let level_hi = -10
  let level_lo = -10
  meas tran level_hi find v(d_hi) at=$&probe
  meas tran level_lo find v(d_lo) at=$&probe
  if level_hi < -5 | level_lo < -5
    let failed = failed + 1
  end
  if robust_hi[k] = 1 & (level_hi > half) ne expect_hi[k]
    let errors = errors + 1
    echo "wrong D_HI after edge $&k"
  end
  if robust_lo[k] = 1 & (level_lo > half) ne expect_lo[k]
    let errors = errors + 1
    echo "wrong D_LO after edge $&k"
  end
  let k = k + 1
end

if failed > 0
  echo "ERROR: $&failed measurements failed in the first pass"
  quit 1
end
set errors_first = "$&errors"
set shift_hi = "$&offset_hi"
set shift_lo = "$&offset_lo"
set shift_mid = "$&offset_mid"
set kickback_text = "$&kickback_mv"
set residual_text = "$&kick_residual_mv"
set offset_hi_text = "$&offset_hi_mv"
set offset_lo_text = "$&offset_lo_mv"
set offset_mid_text = "$&offset_mid_mv"
set current_text = "$&current_ua"
set idle_text = "$&idle_current_ua"

* Pass 2 steps OUT about the trip points that pass 1 found, so it needs the
* decision instance to match the ramp instances, which holds without mismatch.
if mismatch = 0
  alterparam shift_hi = $shift_hi
  alterparam shift_lo = $shift_lo
  alterparam shift_mid = $shift_mid
  reset
  let stop = 21*tclk
  tran 20p $&stop 0 100p
  let half = supply/2
  let failed = 0

  * every decision
  compose expect_hi values 0 1 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0
  compose expect_lo values 1 1 1 1 1 1 1 0 1 0 1 0 1 1 1 0 1 1 1 1 0
  let errors = $errors_first
  let k = 0
  while k <= 20
    let probe = tclk/2 + k*tclk + 10n
    let level_hi = -10
    let level_lo = -10
    meas tran level_hi find v(d_hi) at=$&probe
    meas tran level_lo find v(d_lo) at=$&probe
    if level_hi < -5 | level_lo < -5
      let failed = failed + 1
    end
    if (level_hi > half) ne expect_hi[k] | (level_lo > half) ne expect_lo[k]
      let errors = errors + 1
      echo "wrong decision after edge $&k, about the trip point"
    end
    let k = k + 1
  end

  * strobe window after edge 1
  let from = tclk/2 + tclk
  let to = from + tclk
  let clock_at = -1
  let strobe_rise = -1
  let strobe_fall = -1
  meas tran clock_at when v(clk)=half rise=1 from=$&from to=$&to
  meas tran strobe_rise when v(xdec.strobe)=half rise=1 from=$&from to=$&to
  meas tran strobe_fall when v(xdec.strobe)=half fall=1 from=$&from to=$&to
  if clock_at < 0 | strobe_rise < 0 | strobe_fall < 0
    let failed = failed + 1
  end
  let strobe_rise_ns = (strobe_rise - clock_at)/1n
  let strobe_fall_ns = (strobe_fall - clock_at)/1n

  * decision times from the clock pin at 1, 10 and 100 mV beyond the trip point
  * moves: 1 rises, 2 falls
  * Edges 1 to 6 move D_HI and 7 to 12 move D_LO, in pairs of 1, 10 and 100 mV;
  * edges 15 and 16 move D_LO by 1 mV about VMID.
  compose groups values 0 0 0 1 1 2 2 0 0 1 1 2 2 0 0 0 0
  compose moves values 0 1 2 1 2 1 2 2 1 2 1 2 1 0 0 2 1
  let worst_hi = vector(3)*0
  let worst_lo = vector(3)*0
  let k = 1
  while k <= 16
    if moves[k] ne 0
      let from = tclk/2 + k*tclk
      let to = from + 20n
      let group = groups[k]
      if k <= 6
        set node = d_hi
      else
        set node = d_lo
      end
      if moves[k] = 1
        set direction = rise
      else
        set direction = fall
      end
      let clock_at = -1
      let output_at = -1
      meas tran clock_at when v(clk)=half rise=1 from=$&from to=$&to
      meas tran output_at when v($node)=half $direction=1 from=$&from to=$&to
      if clock_at < 0 | output_at < 0
        let failed = failed + 1
        echo "no decision time after edge $&k"
      end
      let delay = output_at - clock_at
      if k <= 6
        if delay > worst_hi[group]
          let worst_hi[group] = delay
        end
      else
        if delay > worst_lo[group]
          let worst_lo[group] = delay
        end
      end
    end
    let k = k + 1
  end
  let d_hi_1mv_ns = worst_hi[0]/1n
  let d_lo_1mv_ns = worst_lo[0]/1n
  if worst_hi[1] > worst_lo[1]
    let decision_10mv_ns = worst_hi[1]/1n
  else
    let decision_10mv_ns = worst_lo[1]/1n
  end
  if worst_hi[2] > worst_lo[2]
    let decision_100mv_ns = worst_hi[2]/1n
  else
    let decision_100mv_ns = worst_lo[2]/1n
  end

  if failed > 0
    echo "ERROR: $&failed measurements failed in the second pass"
    quit 1
  end
  echo "decision_errors = $&errors"
  echo "strobe_rise_ns = $&strobe_rise_ns"
  echo "strobe_fall_ns = $&strobe_fall_ns"
  echo "d_hi_1mv_ns = $&d_hi_1mv_ns"
  echo "d_lo_1mv_ns = $&d_lo_1mv_ns"
  echo "decision_10mv_ns = $&decision_10mv_ns"
  echo "decision_100mv_ns = $&decision_100mv_ns"
else
  echo "decision_errors = $errors_first"
end
echo "kickback_mv = $kickback_text"
echo "kick_residual_mv = $residual_text"
echo "offset_hi_mv = $offset_hi_text"
echo "offset_lo_mv = $offset_lo_text"
echo "offset_mid_mv = $offset_mid_text"
echo "current_ua = $current_text"
echo "idle_current_ua = $idle_text"
if errors > 0
  echo "ERROR: $&errors wrong decisions"
  quit 1
end
.endc

.end
