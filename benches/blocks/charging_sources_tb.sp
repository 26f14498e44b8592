* charging_sources with comparator: coarse and fine trips in one amplify period

* typical corner: the PDK's own models, 1.8 V and 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vcm=0.7
.include ../../circuits/charging_sources.spice
.include ../../circuits/comparator.spice

.param target=1.24 tedge=150p
vdd vdd 0 {vdd}
ibias 0 ibias_src 10u
rbias ibias_src ibias 300

* amplify period timing
vamp amp_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
ramp amp_src amp 200
vpre pre_src 0 pwl(0 0 1.7n 0 {1.7n+tedge} {vdd} 4n {vdd} {4n+tedge} 0)
rpre pre_src preset 200

* stage stand-in: C_E of 0.72 pF is 0.54 pF here, 0.11 pF through the divider and about 0.07 pF of drains
cout out 0 0.54p
c2 out vx 200f
c1 vx vcm 200f
cpx vx 0 25f
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 200
xpreset out preset 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold
vthr thr_src 0 {vcm}
rthr thr_src vthr 10k

xsources out y amp preset ibias vbp vdd 0 charging_sources
xcomparator vx vthr y vbp 0 vdd 0 comparator

* VX sits on the threshold while OUT holds the target, as after a settled period
.ic v(out)={target} v(vx)={vcm}

.save v(vdd) v(out) v(vx) v(vthr) v(y) v(preset) v(vbp) @m.xsources.xn2.msky130_fd_pr__nfet_01v8[id] @m.xsources.xp2.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
foreach t 1.24 0.2
  alterparam target=$t
  reset
  tran 10p 50n
  let dv = v(vx) - v(vthr)
  let isink = @m.xsources.xn2.msky130_fd_pr__nfet_01v8[id]
  let vh = v(vdd)[0] / 2
  meas tran t_vx_up when dv=0 rise=1 td=4n
  meas tran t_coarse when v(y)=$&vh rise=1 td=4n
  meas tran t_vx_down when dv=0 fall=1 td=$&t_coarse
  let t_before = t_vx_down - 1n
  meas tran i_fine find isink at=$&t_before
  let i_half = i_fine / 2
  meas tran t_sink_half when isink=$&i_half fall=1 td=$&t_vx_down
  meas tran t_fine when v(y)=$&vh fall=1 td=$&t_coarse
  meas tran out_cross find v(out) at=$&t_vx_down
  meas tran out_peak max v(out) from=$&t_coarse to=$&t_vx_down
  meas tran out_end find v(out) at=49n
  meas tran vx_low min v(vx) from=2n to=$&t_vx_up
  meas tran vbp_low min v(vbp) from=4n to=49n
  meas tran vbp_high max v(vbp) from=4n to=49n
  let vbp_kick = 1000 * (vbp_high - vbp_low)
  let coarse_delay = t_coarse - t_vx_up
  let fine_delay = t_sink_half - t_vx_down
  let overshoot = out_cross - out_end
  echo "target $t: VX after the preset $&vx_low, VBP moves $&vbp_kick mV"
  echo "target $t: coarse trip $&t_coarse fine trip $&t_fine"
  echo "target $t: coarse delay $&coarse_delay fine delay $&fine_delay i_fine $&i_fine"
  echo "target $t: out at crossing $&out_cross peak $&out_peak end $&out_end fine overshoot $&overshoot"
end
.endc

.end
