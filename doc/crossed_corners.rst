Crossed corners
===============

The three locked corners pair slow transistors with a low supply, cold and
high passives, and fast transistors with a high supply, heat and low passives.
The specification allows any supply from 1.62 to 1.98 V at any temperature
from −40 to 125 °C, so we also run each block's short benches once at five
crossings of those ranges. They are not signed off and CI never runs them.
Every row's limit, as written in signoff/adc.limits.toml or signoff/adc.toml,
is read as applying at these corners too, including the rows that the lock
holds to slow_cold.

=============  =======  =======  ===========  ========================
corner         process  VDD      temperature  resistors and capacitors
=============  =======  =======  ===========  ========================
slow_hot       ss       1.62 V   125 °C       high
fast_cold      ff       1.98 V   −40 °C       low
fast_low_hot   ff       1.62 V   125 °C       low
slow_cold_low  ss       1.62 V   −40 °C       low
fast_hot_high  ff       1.98 V   125 °C       high
=============  =======  =======  ===========  ========================

Running them
------------

The corners are in corners/crossed.toml, which includes signoff/adc.toml and
adds them. It sits outside signoff/ because CI runs ``signoff run`` on every
configuration there. ``make crossed`` runs the short benches at the five
corners, three simulations at a time, into build/crossed. It takes about
15 minutes on a shared machine (13 in our run), most of it in the sub-ADC
testbench::

    signoff sim corners/crossed.toml decision headroom switch_ron zeroing stage sub_adc_block \
        --corner slow_hot,fast_cold,fast_low_hot,slow_cold_low,fast_hot_high -j 3 --out build/crossed

The output of signoff is kept in build/crossed.log. The target fails when a run
gives no figures at some corner, as switch_ron and stage do now. Misses alone
do not fail it.

The sub-ADC's block testbench, benches/blocks/sub_adc_tb.sp, runs under
``signoff sim`` as it is, because it instantiates sub_adc by name and takes
its levels and clock from the corner. The crossed configuration lists it as
the bench sub_adc_block. It has no row. Its own check is that every decision
is right (it exits non-zero otherwise), and its 1 mV decision time is compared
with the period's timing budget, which gives the latches until 1.7 ns after
the edge.

Results
-------

The figures below come from ``make crossed`` at commit 5492a31 (main at
c0a74e6 with the crossed configuration on top, since rebased), on the
schematics with nominal devices.

Main then drew the residue stage and resized it (0c721a5): the source is now
60 µA and the sink 7.5 µA, and every bench that instantiates residue_stage
simulates it extracted, so ``make crossed`` builds the GDS first. The table
has not been run again on that commit. A partial run there (decision and
headroom at every crossed corner, decision on the extracted stage) gave a
fine delay of 1.15 to 3.67 ns (slowest at slow_cold_low), and both misses
remain: headroom −55.1 and −116.8 mV, fine overshoot 66.6 and 188.1 mV and
residue 1.196 and 1.060 V at slow_hot and fast_low_hot, against 23 to 39 mV
elsewhere. XP2 and XP3 are unchanged there.

===============  =============  ===========  ================  ===========
figure           corner         value        limit             verdict
===============  =============  ===========  ================  ===========
fine_delay_ns    slow_hot       2.73 ns      at most 4 ns      met
fine_delay_ns    fast_cold      1.74 ns      at most 4 ns      met
fine_delay_ns    fast_low_hot   1.90 ns      at most 4 ns      met
fine_delay_ns    slow_cold_low  2.86 ns      at most 4 ns      met
fine_delay_ns    fast_hot_high  1.75 ns      at most 4 ns      met
sat_margin_mv    slow_hot       −54.5 mV     at least 0        missed
sat_margin_mv    fast_cold      12.1 mV      at least 0        met
sat_margin_mv    fast_low_hot   −116.3 mV    at least 0        missed
sat_margin_mv    slow_cold_low  12.6 mV      at least 0        met
sat_margin_mv    fast_hot_high  13.1 mV      at least 0        met
ron_max_kohm     every corner   no value     at most 5 kΩ      missed
settle_ns        slow_hot       17.4 ns      at most 20 ns     met
settle_ns        fast_cold      9.7 ns       at most 20 ns     met
settle_ns        fast_low_hot   9.3 ns       at most 20 ns     met
settle_ns        slow_cold_low  13.2 ns      at most 20 ns     met
settle_ns        fast_hot_high  11.2 ns      at most 20 ns     met
trim_step_lsb    slow_hot       no value     0.45 to 0.55 LSB  missed
trim_step_lsb    fast_cold      0.515 LSB    0.45 to 0.55 LSB  met
trim_step_lsb    fast_low_hot   no value     0.45 to 0.55 LSB  missed
trim_step_lsb    slow_cold_low  0.495 LSB    0.45 to 0.55 LSB  met
trim_step_lsb    fast_hot_high  0.508 LSB    0.45 to 0.55 LSB  met
decision_errors  every corner   0            none wrong        met
d_lo_1mv_ns      slow_hot       1.58 ns      1.7 ns (budget)   met
d_lo_1mv_ns      fast_cold      0.66 ns      1.7 ns (budget)   met
d_lo_1mv_ns      fast_low_hot   1.04 ns      1.7 ns (budget)   met
d_lo_1mv_ns      slow_cold_low  1.75 ns      1.7 ns (budget)   over budget
d_lo_1mv_ns      fast_hot_high  0.79 ns      1.7 ns (budget)   met
===============  =============  ===========  ================  ===========

At slow_hot and fast_low_hot the stage bench stops at its fourth point,
because OUT still moves by −2.5 and −4.6 mV over the last 2 ns of the period
(it allows 2 mV). Before main replaced it by the stage bench, the trim_step
bench read 0.350 and 0.069 LSB there, and 0.485 to 0.501 LSB at the other
three corners, on the same circuits.

The sub-ADC's 1 mV decision is just as slow at the locked slow_cold corner
(1.75 ns in a run of the same bench there), so that one is not a crossing
effect. The other figures of each bench are in build/crossed/spec after a run.

The decision bench also gives the fine overshoot, the fine ramp and the
settled residue at trim code 31. They carry no limit, but they show where the
stage goes wrong.

=============  ==============  ===========  =======
corner         fine overshoot  fine ramp    residue
=============  ==============  ===========  =======
slow_hot       50.0 mV         10.2 V/µs    1.191 V
fast_cold      20.0 mV         8.9 V/µs     1.226 V
fast_low_hot   170.1 mV        35.3 V/µs    1.056 V
slow_cold_low  25.2 mV         8.0 V/µs     1.216 V
fast_hot_high  19.1 mV         7.5 V/µs     1.236 V
=============  ==============  ===========  =======

Coarse source at 1.62 V and 125 °C
----------------------------------

Every miss of decision, headroom and stage is at 1.62 V and 125 °C, and
all of them come from the cascode of the coarse source (XP2 in
charging_sources). We found it by saving node voltages and device currents in
copies of the decks that signoff wrote, at d0da025 before main's ladder
change.

The source is turned off by XP3 pulling PX down, while XP2's gate stays on
VCP. XP3 is a PMOS follower, so PX only falls to about 0.72 V at fast_low_hot
and 0.89 V at slow_hot. VCP is 0.80 and 0.78 V there, low because the supply
is low, and XP2's threshold is low because it is hot. Once OUT is about 0.4 V
above VCP, XP2 conducts backwards with OUT as its source, and XP3 takes the
current to VSS. At fast_low_hot XP2 drew up to 39 µA from OUT in the fine
phase, on top of the sink's 5 µA, and still 11, 5 and 1.5 µA at 26, 30 and
49 ns after the edge, long after the fine trip. At slow_hot it drew up to
9 µA in the fine phase and 1.3 µA at 49 ns. OUT therefore keeps falling after
the fine trip, which the bench reads as the large overshoots above. The droop
grows with OUT, so the old bench's trim step shrank to 0.07 and 0.35 LSB,
and the stage bench refuses the unsettled residues. The same leak
takes 1.6 µA from OUT while it tracks near 1.2 V at slow_hot, about 2 mV of
sampling error through S_in.

The headroom miss is the same device with the source running. At OUT = 1.40 V
the two PMOS share 0.22 V. At 125 °C XP2's V_DSAT is 0.12 V (slow_hot) and
0.15 V (fast_low_hot) against 0.07 V when cold, and XP1's is 0.10 V. VCP also
leaves XP1 50 to 84 mV more V_SD than it needs, so XP2 falls out of saturation
by 54 and 116 mV. The two margins add up to −4 and −32 mV, so no split of the
0.22 V would saturate both devices at fast_low_hot.

Proposed fix
------------

XP2's gate should move to VDD while the source is off, in the way N2 and N3
already swap gates in the fine sink. XP2 then blocks in both directions for
any OUT. We tried this on copies of the netlist (circuits/ untouched) at
d0da025. The form that worked adds a twin of XP2 with its drain on VSS in
place of XP3, so that PX stays put, and swaps the two gates between VCP and
VDD with a transmission gate (5 µm NMOS and PMOS) to VCP and a small PMOS to
VDD, driven from SOURCE_ON and one inverter. VCP's capacitor XCP grows from
0.5 to 3.2 pF (40 × 40 µm), as VCN's did, for the gate charge. With NMOS-only
switches to VCP the gate came down too slowly at slow_hot, and the coarse
phase started 4 to 9 ns late.

=============  ==============  =======  ===============
corner         fine overshoot  residue  sink off after
=============  ==============  =======  ===============
tt             19.9 mV         1.214 V  40.0 ns
slow_cold      18.3 mV         1.211 V  44.4 ns
fast_hot       21.4 mV         1.227 V  37.4 ns
slow_hot       19.8 mV         1.215 V  47.5 ns
fast_low_hot   22.2 mV         1.222 V  39.0 ns
=============  ==============  =======  ===============

Note that at slow_hot the fine phase now ends 47.5 ns after the edge, past
the 46 ns that the timing budget allows, because the leak no longer helps the
fine ramp there. The fine sink needs a little more current at that corner, or
the coarse phase an earlier start. We did not run stage or headroom with this
change.

The headroom miss needs more than a re-bias. Widening XPC from 4 to 16 µm
lifts VCP and brings slow_hot to +0.4 mV, but it leaves fast_low_hot at
−69 mV and slow_cold at only +5.7 mV, because two PMOS in weak inversion at
125 °C need about 0.25 V. Either the coarse source loses its cascode (XP1
alone, with XP2 switched fully on and off), or the top of the row's sweep
(1.40 V) must be argued down for the hot corners, where the decision bench
peaks at 1.31 V.

Switch on-resistance bench
--------------------------

benches/switch_ron.sp gives no value at any corner. Commit d0da025 added VTHR
and AZ to the ports of sampling_network, and the bench still instantiates the
block with the old port list, so ngspice stops with "Too few parameters for
subcircuit type sampling_network". The same deck serves the project's row at
slow_cold, which fails in the same way. The figures below were taken by hand
with ngspice from the decks that ``make crossed`` wrote, with the instance
given VCM on VTHR and AZ as an open output, as the sampling network's block
testbench does. They are a reference and do not stand in for the row.

=============  =============  ==============  ================  =======
corner         S_in in block  signal switch   top-plate switch  largest
=============  =============  ==============  ================  =======
slow_hot       1.51 kΩ        1.56 kΩ         1.61 kΩ           1.61 kΩ
fast_cold      0.50 kΩ        0.50 kΩ         0.29 kΩ           0.50 kΩ
fast_low_hot   0.97 kΩ        0.99 kΩ         0.85 kΩ           0.99 kΩ
slow_cold_low  3.05 kΩ        3.41 kΩ         4.03 kΩ           4.03 kΩ
fast_hot_high  0.54 kΩ        0.55 kΩ         0.43 kΩ           0.55 kΩ
=============  =============  ==============  ================  =======
