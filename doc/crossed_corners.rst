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
configuration there. ``make crossed`` runs the short benches and the convert
bench at the five corners, three simulations at a time, into build/crossed::

    signoff sim corners/crossed.toml decision headroom switch_ron zeroing stage sub_adc_block convert \
        --corner slow_hot,fast_cold,fast_low_hot,slow_cold_low,fast_hot_high -j 3 --out build/crossed

The short benches alone took about 15 minutes on a shared machine (13 in our
run at 7921fc0), most of it in the sub-ADC testbench. The convert bench adds
a nominal whole-converter run at 20 MHz at each corner, with the block runs
and the model, about 40 minutes each, so the whole target takes about 90.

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

The table comes from single runs of the short benches with nominal devices
on the circuits of the CI run of c921a3e: ``signoff sim corners/crossed.toml
decision zeroing noise`` at commit dc0b768 and ``signoff sim
corners/crossed.toml headroom switch_ron sub_adc_block stage`` at dc9f71b,
each with ``--corner slow_hot,fast_cold,fast_low_hot,slow_cold_low,fast_hot_high
--samples 0``. The headroom, switch and sub-ADC figures are the same to the
last digit as in ``make crossed`` at commit 7921fc0. The decision and stage
benches simulate the drawn stage extracted, the others the schematic of
their block.

===============  =============  ===========  ================  ===========
figure           corner         value        limit             verdict
===============  =============  ===========  ================  ===========
fine_delay_ns    slow_hot       3.14 ns      at most 4 ns      met
fine_delay_ns    fast_cold      1.85 ns      at most 4 ns      met
fine_delay_ns    fast_low_hot   2.14 ns      at most 4 ns      met
fine_delay_ns    slow_cold_low  3.36 ns      at most 4 ns      met
fine_delay_ns    fast_hot_high  1.53 ns      at most 4 ns      met
sat_margin_mv    slow_hot       −80.1 mV     at least 0        missed
sat_margin_mv    fast_cold      13.4 mV      at least 0        met
sat_margin_mv    fast_low_hot   −133.2 mV    at least 0        missed
sat_margin_mv    slow_cold_low  2.59 mV      at least 0        met
sat_margin_mv    fast_hot_high  12.0 mV      at least 0        met
ron_max_kohm     slow_hot       1.61 kΩ      at most 5 kΩ      met
ron_max_kohm     fast_cold      0.50 kΩ      at most 5 kΩ      met
ron_max_kohm     fast_low_hot   0.99 kΩ      at most 5 kΩ      met
ron_max_kohm     slow_cold_low  4.03 kΩ      at most 5 kΩ      met
ron_max_kohm     fast_hot_high  0.55 kΩ      at most 5 kΩ      met
settle_ns        slow_hot       15.9 ns      at most 20 ns     met
settle_ns        fast_cold      9.6 ns       at most 20 ns     met
settle_ns        fast_low_hot   12.0 ns      at most 20 ns     met
settle_ns        slow_cold_low  14.5 ns      at most 20 ns     met
settle_ns        fast_hot_high  11.3 ns      at most 20 ns     met
trim_step_lsb    slow_hot       0.478 LSB    0.45 to 0.55 LSB  met
trim_step_lsb    fast_cold      0.496 LSB    0.45 to 0.55 LSB  met
trim_step_lsb    fast_low_hot   0.493 LSB    0.45 to 0.55 LSB  met
trim_step_lsb    slow_cold_low  0.478 LSB    0.45 to 0.55 LSB  met
trim_step_lsb    fast_hot_high  0.475 LSB    0.45 to 0.55 LSB  met
decision_errors  every corner   0            none wrong        met
d_lo_1mv_ns      slow_hot       1.58 ns      1.7 ns (budget)   met
d_lo_1mv_ns      fast_cold      0.66 ns      1.7 ns (budget)   met
d_lo_1mv_ns      fast_low_hot   1.04 ns      1.7 ns (budget)   met
d_lo_1mv_ns      slow_cold_low  1.75 ns      1.7 ns (budget)   over budget
d_lo_1mv_ns      fast_hot_high  0.79 ns      1.7 ns (budget)   met
===============  =============  ===========  ================  ===========

One row fails, at 1.62 V and 125 °C: the coarse source's two PMOS devices
are short of headroom at the top of the sweep at ss and at ff, which stays
listed in signoff/pending. At 7921fc0 the stage bench at ss also stopped at
its last point (0.70 V in, digit −1, residue 1.20 V), because OUT still moved
by 7.1 mV at the end of the period; it finishes now (see the end of this
page). The fine decision at the top of the range came in 3.2 ns there then
(3.1 ns now), so it was the slower coarse ramp near the top of the source's
range that left the fine phase short of time. The sub-ADC's 1 mV
decision is as slow at the locked slow_cold corner (1.75 ns) as at
slow_cold_low, so that one is not a crossing effect.

The comparator's pair is 48/0.4 on these circuits (design notes, "Noise held
on CC while zeroing"), and the noise bench counts the noise that CC holds.
The same decision, zeroing and noise runs at dc0b768 gave:

=============  ===========  ==========  =============  ============
corner         fine delay   zeroing     phase margin   noise
=============  ===========  ==========  =============  ============
slow_hot       3.14 ns      15.9 ns     60.6°          0.1842 LSB
fast_cold      1.85 ns      9.6 ns      76.7°          0.1341 LSB
fast_low_hot   2.14 ns      12.0 ns     70.8°          0.2775 LSB
slow_cold_low  3.36 ns      14.5 ns     48.9°          0.1311 LSB
fast_hot_high  1.53 ns      11.3 ns     79.5°          0.2294 LSB
=============  ===========  ==========  =============  ============

Every figure is within its row (at most 4 ns, 20 ns, at least 45°, at most
0.3 LSB rms). The noise is highest at fast_low_hot, where the ramp divider
refers it to the input by the largest factor (1/(2β) = 1.79, as at the locked
fast_hot).

What failed, and what was done
------------------------------

The first crossed run (commit 5492a31, on the schematics, before the stage was
drawn) missed decision, headroom and stage at 1.62 V and 125 °C, and all of
it came from the cascode of the coarse source (XP2 in charging_sources).
The source was turned off by XP3 pulling PX down, while XP2's gate stayed on
VCP. XP3 is a PMOS follower, so PX only fell to about 0.72 V at fast_low_hot
and 0.89 V at slow_hot. Once OUT was about 0.4 V above VCP, XP2 conducted
backwards with OUT as its source, up to 39 µA in the fine phase and 1.5 µA
at the end of the period at fast_low_hot. OUT kept falling after the fine
trip (fine overshoot 170 mV at fast_low_hot, 50 mV at slow_hot, against about
20 mV elsewhere), and the step and residues fell apart at those corners.

The source is now steered by the gates of XP2 and a twin of it with its drain
on VSS (XP3). The running device's gate sits on VCP and the idle one's on VDD,
so PX never moves and XP2 blocks in both directions. With the twin steering
first written (drawn and extracted stage, its VDD pull-ups 2 µm wide where
commit 28aa5d3 has 6 µm, sink 7.5 µA where b1c6519 has 10 µA), the decision
bench read at trim code 31 (``signoff sim corners/crossed.toml decision
--corner slow_hot,fast_low_hot``):

=============  ==============  ==========  =======
corner         fine overshoot  fine delay  residue
=============  ==============  ==========  =======
slow_hot       14.9 mV         2.80 ns     1.248 V
fast_low_hot   25.2 mV         1.84 ns     1.260 V
=============  ==============  ==========  =======

The headroom misses remain (−55.3 and −113.5 mV at slow_hot and
fast_low_hot, ``signoff sim corners/crossed.toml headroom --corner
slow_hot,fast_low_hot`` on the charging sources of 28aa5d3, and −80.1 and
−133.2 mV in the table above, after the source and sink were resized for the
drawn stage). With the source running at
OUT = 1.40 V the two PMOS share 0.22 V, and at 125 °C XP2's V_DSAT is 0.12 to
0.15 V and XP1's 0.10 V, so no split of that voltage saturates both. At these
corners OUT peaks near 1.3 V in the decision bench, where the source still
runs, so the converter is not stopped by it. Either the coarse source loses
its cascode, or the top of the row's sweep must be argued down for the hot
corners. The miss is listed in signoff/pending.

Whole converter
---------------

``make crossed`` at commit dc9f71b (the circuits of the CI run of c921a3e)
ran the convert bench with nominal devices at the five crossed corners. The
target also queues mismatch seeds there, which would have taken hours more,
so it was stopped by hand once the nominal runs were done (one seed at
slow_hot had finished: word 17, every code within 1 LSB); its short benches
were run on their own (below).

===============  ===========  =========  ====  ==========  ===========  =========
corner           trim inputs  untrimmed  word  code error  after trim   agreement
===============  ===========  =========  ====  ==========  ===========  =========
slow_hot         64, 194      +1.0       14    1           +0.125       1
fast_cold        64, 193      +0.5       15    1           +0.5         2
fast_low_hot     68, 198      +5.0       6     1           +0.125       1
slow_cold_low    61, 190      −2.5       21    1           +0.125       1
fast_hot_high    67, 197      +4.0       8     2           +0.75        1
===============  ===========  =========  ====  ==========  ===========  =========

Offsets are in LSB and the agreement is the largest difference between the
model's codes and the transistors'. Away from tt the codes may be 2 LSB off
and the offset after trim 1 LSB, so every corner is within those rows, and
the words run from 6 to 21. At fast_hot_high the errors run from −1 at the
bottom to +2 near the top (codes 2, 38, 74, 111, 146, 183, 219 and 253), a
gain error of about 3 LSB over the span, and the model's codes are within
1 LSB of them. At fast_cold the model misses the agreement row: it reads the
trim inputs as 63 and 193 and takes word 16 where the transistors read 64
and 193 and take 15, and the transistors' lowest code reads 4 (one above its
ideal, as at 177ea1a) against the model's 2. That case is listed in
signoff/pending (crossed_model_agreement); its cause was not looked into.

An earlier run (commit 177ea1a, tap 16 then 21 fine units above VMID and the
comparator's old 12/0.35 pair) read every code within 1 LSB at fast_cold,
fast_low_hot and slow_cold_low, with the model within 1 LSB.

At slow_hot the run at 177ea1a stopped in the noise model's run of the fine
sink, whose operating point left the charging sources' arming latch clear, so
the sink drew 84 nA. ngspice reaches that operating point by gmin stepping,
which drops the deck's .nodeset. The sink run now holds ARM set with a source
(commit 17b88ae), and the runs since went through it.

The stage bench at ss, 1.62 V, 125 °C, which stopped at its top point before,
now finishes every point (design notes, "First amplify period started late
at ss, 1.62 V, 125 °C"): at trim code 2 at commit 148cd1d and at code 16 with
tap 16 at 21 units at bb80877, with the top point's sink stopping 6.9 and
6.2 ns before the edge.
