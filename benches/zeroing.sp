* zeroing: settling and residual offset of the comparator's offset-cancelling loop
.include circuits/comparator.spice
.include circuits/charging_sources.spice
.include circuits/sampling_network.spice
.include circuits/trim_ladder.spice

.param edge = 100p
* The ladder settles from power-up before the test begins at t0.
.param t0 = 2u
.csparam start = {t0}
.csparam half_vdd = {vdd / 2}

* supplies and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* VTHR from the ladder at its zero-shift code, 2
vrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 50
vrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 50
vtrim1 trim1 0 {vdd}
xladder vrefp vrefn 0 0 0 trim1 0 vthr vtl vmid vth vdd 0 trim_ladder

* VX returns to VTHR through its own switch, or follows a test source through another
* The test source holds VX 0.1 V low, more than an amplify period leaves, then ramps slowly
* through the threshold.
vtest test_source 0 PWL(0 {vcm - 0.1} {t0 + 230n} {vcm - 0.1} {t0 + 231n} {vcm - 0.02}
+ {t0 + 310n} {vcm + 0.02} {t0 + 390n} {vcm - 0.02})
rtest test_source test 500
vhome home 0 PWL(0 {vdd} {t0 + 100n} {vdd} {t0 + 100n + edge} 0 {t0 + 140n} 0
+ {t0 + 140n + edge} {vdd} {t0 + 230n} {vdd} {t0 + 230n + edge} 0)
vhome_n home_n 0 PWL(0 0 {t0 + 100n} 0 {t0 + 100n + edge} {vdd} {t0 + 140n} {vdd}
+ {t0 + 140n + edge} 0 {t0 + 230n} 0 {t0 + 230n + edge} {vdd})
vaway away 0 PWL(0 0 {t0 + 100n} 0 {t0 + 100n + edge} {vdd} {t0 + 140n} {vdd}
+ {t0 + 140n + edge} 0 {t0 + 231n} 0 {t0 + 231n + edge} {vdd})
vaway_n away_n 0 PWL(0 {vdd} {t0 + 100n} {vdd} {t0 + 100n + edge} 0 {t0 + 140n} 0
+ {t0 + 140n + edge} {vdd} {t0 + 231n} {vdd} {t0 + 231n + edge} 0)
xhome vx vthr home home_n vdd 0 sampling_network_top
xaway vx test away away_n vdd 0 sampling_network_top
cbank vx 0 100f

* zeroing from 2 ns after VX is home until the window closes
vaz az_source 0 PWL(0 0 {t0 + 142n} 0 {t0 + 142n + edge} {vdd} {t0 + 220n} {vdd} {t0 + 220n + edge} 0)
raz az_source az 1k

* device under test, biased by the idle charging sources
xdut vx vthr y vbp az vdd 0 comparator
xbias out y 0 0 ibias vbp vdd 0 charging_sources
vout out 0 {vcm}
cy y 0 20f

.save v(xdut.gt) v(xdut.o) v(vx) v(vthr) v(y) v(az)
.tran 20p {t0 + 390n} 0 0.1n

.control
set num_threads=1
run
let zeroing_on = start + 142n
let zeroing_end = start + 219n
let ramp_up = start + 232n
let ramp_down = start + 310n
meas tran t_start when v(az)=$&half_vdd rise=1 td=$&start

* The loop's memory is the voltage across CC, so settling is judged on it and not on GT, which
* also follows VTHR as it recovers from the switch's kick. The preamplifier's gain at balance is
* 5 to 10 over the corners, so 0.5 mV across CC is at most 0.1 mV at VX.
let stored = v(xdut.gt) - v(xdut.o)
meas tran stored_final find stored at=$&zeroing_end
let window = time lt zeroing_end
let error = abs(stored - stored_final) * window
meas tran settled when error=0.5m fall=last
meas tran initial_error max error from=$&zeroing_on to=$&zeroing_end
let settle = (settled - t_start) * 1e9
let swing = initial_error * 1e3

* trip points on slow ramps, up then down
meas tran t_trip_up when v(y)=$&half_vdd rise=1 td=$&ramp_up
meas tran t_trip_down when v(y)=$&half_vdd fall=1 td=$&ramp_down
meas tran vx_up find v(vx) at=$&t_trip_up
meas tran vx_down find v(vx) at=$&t_trip_down
meas tran vthr_level find v(vthr) at=$&ramp_down
let up = (vx_up - vthr_level) * 1e3
let down = (vx_down - vthr_level) * 1e3
let residual = (up + down) / 2
echo "settle_ns = $&settle"
echo "initial_error_mv = $&swing"
echo "trip_up_mv = $&up"
echo "trip_down_mv = $&down"
echo "residual_offset_mv = $&residual"
.endc
.end
