* comparator: fine and coarse delay, recovery, noise and current

* typical corner: the PDK's own models, 1.8 V and 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vcm=0.7
.include ../../circuits/comparator.spice
.include ../../circuits/charging_sources.spice

.param tedge=150p
vdd vdd 0 {vdd}
vdd_cmp vdd vdd_cmp 0
ibias 0 ibias_src 10u
rbias ibias_src ibias 300

* VX: 50 mV above the threshold, fine ramp down at 3.3 mV/ns, preset to 0.1 V, coarse ramp up at 32 mV/ns,
* then back to 0.1 V and a step to 10 mV above the threshold
vx vx_src 0 dc 0.7 ac 1 pwl(0 0.75 10n 0.75 40.3n 0.65 60n 0.65 {60n+tedge} 0.1 70n 0.1 91.9n 0.8 120n 0.8
+ {120n+tedge} 0.1 140n 0.1 {140n+tedge} 0.71 160n 0.71 {160n+tedge} 0.69 180n 0.69 {180n+tedge} 0.71 200n 0.71)
rvx vx_src vx 200
cvx vx 0 25f
vthr thr_src 0 0.7
rthr thr_src vthr 10k
cthr vthr 0 2p   $ ladder decoupling, keeps the 10k out of the noise figure

* the comparator drives and is biased by the charging sources, held idle here
* AZ stays low. The stored nodes then have no DC path but the switches' leakage, so the
* operating point leaves them on their zeroed levels at VX = VTHR.
vaz az 0 0
xcomparator vx vthr y vbp az vdd_cmp 0 comparator
xsources out y 0 0 ibias vbp vdd 0 charging_sources
vout out 0 0.7
cy y 0 20f

.control
set num_threads=1

* tail headroom at balance
op
let tail_vsd = v(vdd) - v(xcomparator.tail)
echo "tail v_sd at balance $&tail_vsd V"

* trip point
* A DC sweep would zero the comparator again at every step, so the zeroed threshold is VTHR.
set trip = "0.7"

* delays, measured from the threshold
tran 10p 200n
let vh = v(vdd)[0] / 2
meas tran t_fine_in when v(vx)=$trip fall=1 td=10n
meas tran t_fine_t when v(xcomparator.t)=$&vh fall=1 td=10n
meas tran t_fine_out when v(y)=$&vh fall=1 td=10n
meas tran t_coarse_in when v(vx)=$trip rise=1 td=70n
meas tran t_coarse_out when v(y)=$&vh rise=1 td=70n
meas tran t_step_out when v(y)=$&vh rise=1 td=140n
meas tran t_ref_out when v(y)=$&vh rise=1 td=180n
meas tran tail_high max v(xcomparator.tail) from=92n to=120n
meas tran i_comparator avg i(vdd_cmp) from=45n to=55n
let fine_delay = t_fine_out - t_fine_in
let fine_to_t = t_fine_t - t_fine_in
let coarse_delay = t_coarse_out - t_coarse_in
let step_delay = t_step_out - 140n
let ref_delay = t_ref_out - 180n
let tail_vsd_high = v(vdd)[0] - tail_high
let i_ua = 1e6 * i_comparator
echo "fine delay at 3.3 mV/ns $&fine_delay s, of which $&fine_to_t s to T at mid-supply"
echo "coarse delay at 32 mV/ns after 0.1 V $&coarse_delay s"
echo "step from 0.1 V to 10 mV above the threshold, delay $&step_delay s"
echo "step from 10 mV below to 10 mV above, delay $&ref_delay s"
echo "tail v_sd with VX at 0.8 V $&tail_vsd_high V"
echo "comparator supply current $&i_ua uA"

* preamplifier gain and noise at the balance point, output at the clamp node
op
ac dec 20 1e5 1e11
let gain = abs(v(xcomparator.o))
meas ac a0 find gain at=1e5
let a3 = a0 / sqrt(2)
meas ac f_pole when gain=$&a3 fall=1
let tau_o = 1 / (2 * pi * f_pole)
echo "preamplifier gain $&a0, pole $&f_pole Hz, tau_o $&tau_o s"
set dc_gain = "$&a0"
noise v(xcomparator.o) vx dec 20 1e3 1e11
setplot previous
let in_1meg = inoise_spectrum[60]
let in_100meg = inoise_spectrum[100]
echo "input noise density at 1 MHz $&in_1meg V/rtHz, at 100 MHz $&in_100meg V/rtHz"
setplot next
let in_rms = onoise_total / $dc_gain
echo "output noise at the clamp node $&onoise_total V rms, over the DC gain $&in_rms V rms"
.endc

.end
