* headroom: charging device saturation over the OUT swing

.param tedge=200p
vdd vdd 0 {vdd}
ibias 0 ibias_src 10u
rbias ibias_src ibias 300

* bench drives
vamp amp_src 0 {vdd}
ramp amp_src amp 200
vpre pre_src 0 pwl(0 {vdd} 50n {vdd} {50n+tedge} 0)
rpre pre_src preset 200
vy y_src 0 pwl(0 0 1200n 0 {1200n+tedge} {vdd})
ry y_src y 200
vout out_src 0 pwl(0 0.16 100n 0.16 1100n 1.40 1300n 1.40 2300n 0.16 2400n 0.16)
rout out_src out 100

* device under test, VBP loaded by the comparator tail it biases
* The load comparator sees VX at the top of its swing, its worst tail headroom.
xdut out y amp preset ibias vbp vdd 0 charging_sources
xload vx_load vthr_load y_load vbp 0 vdd 0 comparator
vx_load vx_load 0 0.8
vthr_load vthr_load 0 {vcm}
cy y_load 0 20f

.save v(out) i(vout)
.save @m.xload.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xload.xmt.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xp1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xp2.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xn1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xn2.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
tran 1n 2400n
let ok = 0

* source runs from 100 ns to 1100 ns, sink from 1300 ns to 2300 ns
let src = (time gt 100n) and (time lt 1100n)
let snk = (time gt 1300n) and (time lt 2300n)
let mp1 = abs(@m.xdut.xp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp1.msky130_fd_pr__pfet_01v8[vdsat])
let mp2 = abs(@m.xdut.xp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp2.msky130_fd_pr__pfet_01v8[vdsat])
let mn1 = abs(@m.xdut.xn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn1.msky130_fd_pr__nfet_01v8[vdsat])
let mn2 = abs(@m.xdut.xn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn2.msky130_fd_pr__nfet_01v8[vdsat])
let big = 10
let least_p1 = vecmin(src * mp1 + (1 - src) * big)
let least_p2 = vecmin(src * mp2 + (1 - src) * big)
let least_n1 = vecmin(snk * mn1 + (1 - snk) * big)
let least_n2 = vecmin(snk * mn2 + (1 - snk) * big)

* the sweep must reach both ends and each current must be flowing
let out_top = vecmax(src * v(out))
let out_bottom = vecmin(snk * v(out) + (1 - snk) * big)
let i_source = vecmin(src * i(vout) + (1 - src) * big)
let i_sink = vecmin(snk * (-i(vout)) + (1 - snk) * big)
let tail = abs(@m.xload.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xload.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let least_tail = 1000 * vecmin(tail)
echo "comparator tail margin with VX at 0.8 V $&least_tail mV"
echo least margins p1 $&least_p1 p2 $&least_p2 n1 $&least_n1 n2 $&least_n2
echo out_top $&out_top out_bottom $&out_bottom i_source $&i_source i_sink $&i_sink
let ok = (out_top gt 1.399) and (out_bottom lt 0.161) and (i_source gt 20u) and (i_sink gt 2u)
if ok
  let margin = least_p1
  if least_p2 lt margin
    let margin = least_p2
  end
  if least_n1 lt margin
    let margin = least_n1
  end
  if least_n2 lt margin
    let margin = least_n2
  end
  let margin = 1000 * margin
  echo "sat_margin_mv = $&margin"
else
  echo "headroom: sweep or currents out of range, no figure"
end
rusage all
.endc

.end
