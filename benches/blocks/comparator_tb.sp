* comparator: trip point, fine and coarse delay, recovery, noise and current

.include /tmp/headers/tt.spice
.include ../../circuits/comparator.spice
.include ../../circuits/charging_sources.spice

.param tedge=150p
vdd vdd 0 {vdd}
vdd_cmp vdd vdd_cmp 0
ibias 0 ibias_src 10u
rbias ibias_src ibias 300

* VX: held 50 mV above the threshold, a fine ramp down at 3.3 mV/ns, then a preset to 0.4 V and a coarse ramp up at 32 mV/ns
vx vx_src 0 dc 1.0 ac 1 pwl(0 1.05 10n 1.05 40.3n 0.95 60n 0.95 {60n+tedge} 0.4 70n 0.4 91.9n 1.1 120n 1.1)
rvx vx_src vx 200
cvx vx 0 25f
vthr thr_src 0 1.0
rthr thr_src vthr 10k
cthr vthr 0 2p   $ ladder decoupling, keeps the 10k out of the noise figure

* the comparator drives and is biased by the charging sources, held idle here
xcomparator vx vthr y vbn vdd_cmp 0 comparator
xsources out y 0 0 ibias vbn vdd 0 charging_sources
vout out 0 0.7

.control
set num_threads=1

* trip point, VX swept slowly against VTHR
dc vx 0.98 1.02 0.05m
let vh = v(vdd)[0] / 2
meas dc v_trip when v(y)=$&vh rise=1
let offset_mv = 1000 * (v_trip - 1.0)
echo "systematic offset $&offset_mv mV"
set trip = "$&v_trip"

* delays, measured from the trip point so that offset does not count
tran 10p 120n
let vh = v(vdd)[0] / 2
meas tran t_fine_in when v(vx)=$trip fall=1 td=10n
meas tran t_fine_out when v(y)=$&vh fall=1 td=10n
meas tran t_coarse_in when v(vx)=$trip rise=1 td=70n
meas tran t_coarse_out when v(y)=$&vh rise=1 td=70n
meas tran i_comparator avg i(vdd_cmp) from=45n to=55n
let fine_delay = t_fine_out - t_fine_in
let coarse_delay = t_coarse_out - t_coarse_in
let i_ua = 1e6 * i_comparator
echo "fine delay at 3.3 mV/ns $&fine_delay"
echo "coarse delay at 32 mV/ns after 0.4 V $&coarse_delay"
echo "comparator supply current $&i_ua uA"

* preamplifier noise at the balance point, output at the clamp node
op
let vbal = v(xcomparator.o)
echo "clamp node at balance $&vbal"
ac dec 20 1e5 1e11
let gain = abs(v(xcomparator.o))
meas ac a0 find gain at=1e5
let a3 = a0 / sqrt(2)
meas ac f_pole when gain=$&a3 fall=1
let tau_o = 1 / (2 * pi * f_pole)
echo "preamplifier gain $&a0, pole $&f_pole Hz, tau_o $&tau_o s"
set dc_gain = "$&a0"
noise v(xcomparator.o) vx dec 20 1e3 1e11
setplot noise1
let in_1meg = inoise_spectrum[60]
let in_100meg = inoise_spectrum[100]
echo "input noise density at 1 MHz $&in_1meg V/rtHz, at 100 MHz $&in_100meg V/rtHz"
setplot noise2
let in_rms = onoise_total / $dc_gain
echo "output noise at the clamp node $&onoise_total V rms, over the DC gain $&in_rms V rms"
.endc

.end
