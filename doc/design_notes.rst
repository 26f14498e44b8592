Design notes
============

Each entry is a design failure met while building the converter, with its cause
and the fix that went in.

Top plates on a ladder tap
--------------------------

The first cut sampled the top plates on VTOP, a tap of the trim ladder near
1.0 V with 5.4 pF of decoupling. The sampling network bench showed VTOP at the
seven sampling instants of one frame spread over 0.969 to 1.021 V at tt, so the
sampled charge carried an error of up to 30 mV that followed the data.

The cause is the sampling bank itself. Its 400 fF hangs between OUT and VTOP,
so the preset and the ramps of OUT push up to 0.5 pC into VTOP every period.
The string behind the tap is about 20 kΩ, which recovers in about 100 ns, and
the error left is roughly C_bank/C_decoupling times the swing of OUT, so no
decoupling capacitor of sensible size helps.

The top plates now sample on VCM, the 0.70 V reference that the bottom plates
already switch to every period. The residue depends only on VTHR − VTOP, so
the fine trim section of the ladder moved to the middle of the string, around
the VMID tap. With VX near 0.70 V the comparator's input pair became low-Vt
PMOS, which keeps its tail in saturation at slow_cold. This changes the plan's
levels, so it is also entered in the design review table.

Phase latch flipped by the time step
------------------------------------

The first whole-converter runs allowed the simulator steps of up to 5 ns. In
the fourth and later amplify periods of a frame near code 64, the coarse
source stopped with VX still 40 mV below VTHR, and the code read 14 LSB low.
The phase latch in the charging sources had set within a single 0.6 ns step
while Y stayed low. Nothing in the circuit drove it. With a long step the
latch's node capacitances barely hold it, and Newton's method settled on the
other stable state. The convert and recovery decks now cap the step at
0.5 ns, which costs little because the edges already set the step there, and
the same frame then reads 59, a plain untrimmed offset of −5 LSB.

Slow whole-converter runs
-------------------------

One frame of the whole converter took 8.5 minutes at first. The tolerance was
reltol = 1e-4, and every CLK edge toggles about 600 transistors. We went back
to ngspice's default reltol of 1e-3, which moved the seven residues of a
test frame by less than 1 mV, and used KLU for the transients, which took off
another quarter. A whole run still costs about 5.5 s of CPU a period, about
20 minutes, and more when CI keeps every core busy, which is the main reason
the convert rows are still pending.

Reference frame before VTHR settles
-----------------------------------

The recovery bench compares a frame that follows an over-range frame and a
reset with the same input converted alone. At tt the first reads 178 and the
second 176. The lone frame starts 0.3 µs after power-up, but VTHR settles
through the pass tree onto its 1.8 pF decoupling in about 0.4 µs at tt, so the
reference conversion is itself off. The fix is a longer power-up wait in the
convert and recovery benches, which also protects the first trim frame. It is
not in yet, so the row stays on the pending list.

Trim step of 0.6 LSB
--------------------

The first ladder gave one trim code 0.929 mV at VX, sized for a gain of 2.1
from VX to the settled OUT. In the first clean-clone CI run, eight codes moved
the offset at tt by 4.5 LSB and 25 codes moved one mismatch seed's by 15 LSB,
so a large correction overshot by up to 2.5 LSB. The gain is higher because
VX carries about 120 fF besides the banks (the pair's gates, the switches and
their dummies, wiring). The trim_step bench, which runs one amplify period at
codes 31 and 0 after VTHR has settled, reads a gain of 2.58 at tt.

The fine string now has 62 units, so a code is 0.760 mV at VX and
0.503 LSB at tt (`signoff sim signoff/adc.toml trim_step --corner tt`). The
gain is 2.40 at slow_cold and 2.66 at fast_hot, so the step stays within
0.47 to 0.52 LSB. The zero-shift code moved from 6 to 8, which keeps tap 8 on
the string's middle and puts the nominal offsets nearer the centre of the
range. The trim_step row holds the step to 0.45 to 0.55 LSB at every corner.

First frame after power-up
--------------------------

Four frames at 64.25 LSB from power-up, back to back with the first START
0.31 µs after VDD, read 59, 60, 60, 60 at tt and 54, 59, 59, 59 at
slow_cold. VTHR starts near 0 V, because the pass tree is off until VDD has
risen, and charges its 1.8 pF through the tree and the ladder, pulling VMID
down by 0.1 V on the way. When the first frame amplified (0.86 µs) VTHR was
still 4 mV low at tt and 12 mV low at slow_cold. It is within 0.2 mV of its
level by 1.9 µs at slow_cold. The first START now waits 1.5 µs after VDD, so
the first amplify period comes 2.05 µs after VDD. The convert and recovery
benches use the same wait, and the datasheet gives it as the power-up time.

Trim step read at one residue
-----------------------------

The trim_step bench ran one amplify period at codes 31 and 0 with a full-scale
input, so it read the step at a single residue near 1.2 V. The stage bench
(`signoff sim signoff/adc.toml stage --corner tt`) now replaces it. It runs
residue_stage alone, loaded by the sub-ADC and fed VTHR by the trim ladder,
for one amplify period at fifteen points (nine inputs from 0.2 to 1.2 V, each
with every digit whose residue stays in range, on alternate banks). It fits a
line to each bank and prints the gains, the reference steps, the offset at
OUT and referred to VX, and the trim step.

Before the comparator zeroed its offset, the stage bench read the step at
fast_hot at five residues. It was 0.546 LSB at 0.2, 0.45 and 0.7 V, 0.559 LSB
at 0.95 V and 0.518 LSB at 1.2 V, so the old bench sat at the low end. The
step now comes from the mean shift of the residues at VCM and VCM ± Vref/2.
With the zeroed comparator and the 52-unit fine string it reads 0.508 LSB at
tt, 0.489 LSB at slow_cold and 0.521 LSB at fast_hot.

Three things in the bench are worth knowing before changing it:

- The supplies are DC, so the operating point already puts VTHR on its tap
  and no power-up wait is needed. The operating point leaves VX wherever the
  open switches put it, though (0.9 V with mismatch seed 2), and the first
  tracking period then dumped that onto VTHR, which took about 1 µs to
  recover. A bench switch holds VX on VTHR until 1 ns, before the first edge.
- With the converter decks' 0.5 ns step, single residues scatter by up to
  2 mV about the fitted line, because the fine trip lands on the time grid.
  The bench caps the step at 0.2 ns, which leaves about 1 mV (0.3 mV at
  reltol 1e-4, which costs half as much again). The deviation figure is
  mostly this scatter.
- With mismatch, the comparator can trip with VX still above VTHR, so the
  fine phase need not cross VTHR at all. The bench reads the fine overshoot
  from the VX that is held at the end of the period.

OUT also sagged by 0.1 to 0.6 mV over the last 4 ns of a period, more at high
residues. The next bank samples it, so it is part of the residue that the bench
reads. A later review traced it to the coarse source's cascode conducting
backwards (see the note on the coarse source at hot corners).

Comparator offset beyond the trim range
---------------------------------------

With fixed-seed mismatch, the untrimmed offset of the first converter moved by
−8.5 to +9.5 LSB from seed to seed, so the trim word clipped at 0 or 31 in four
of nine runs and codes missed by up to 8 LSB. The low-Vt PMOS pair (the kit's
worst matching), the l = 0.25 µm mirror and the threshold inverter together
gave about 8 LSB rms at the input. A bench with the comparator alone (VX ramped
slowly through VTHR, seven seeds) moved the trip point by up to 17 mV at tt.

Area alone would have needed about eight times the gate area on VX, which
lowers the feedback factor, so the comparator now zeroes itself while the stage
is idle or tracking. The first try stored the offset on the mirror's output
gate (N2 made a diode, a 200 fF capacitor to N1's gate). It failed twice. At
slow_cold the standard-Vt switch did not pass the 0.74 V gate level, and the
trip points spread by 40 mV. With a low-Vt switch, about 1.8 mV rms remained,
because the threshold inverter's own offset was divided only by the
preamplifier's gain of about 8, and the noise bench read 0.36 LSB, because
the sampled noise on that gate reaches VX about three times larger.

The working version stores the offset ahead of the threshold inverter, as the
plan suggested. While AZ is high, VX sits on VTHR through its own switch (it
used to rest on VCM) and the inverter's NMOS is a diode, so CC (100 fF) holds
the difference between the preamplifier's balanced output and the inverter's
threshold. With a gain of only about 8 at balance, O stays well inside the
clamps while zeroing even for a 3σ pair offset. AZ runs from the end of PRESET
to the CLK fall in every period in which no bank amplifies, so it ends half a
period before the sampling edge, and Y is held low meanwhile. The same
seven-seed bench moves the trip point by at most 0.4 mV at any corner. The
zeroing row of the project (the zeroing bench) shows the loop settling from
VX held 0.1 V low; the noise bench then carried only the sampled kT/C of CC
as its own term (43 µV at tt), which later proved far too small (Noise held on
CC while zeroing).

Trim step after VX moved to VTHR
--------------------------------

With VX resting on VCM, VX's own parasitic capacitance entered the first
amplify period's charge balance with the trim shift, and the gain from a
threshold shift at VX to OUT read 2.58 at tt. Resting on VTHR it starts and ends
each period at the threshold, so only the banks' top-plate parasitics count,
and the trim_step bench read 2.21 and a step of 0.43 LSB, below the row. The
fine string went from 62 to 52 units, so a code is 0.896 mV at VX, and the stage
bench now reads 0.49 to 0.52 LSB over the corners. The nominal untrimmed
offsets with the zeroed comparator are −4.0, −4.5 and −1.0 LSB at tt,
slow_cold and fast_hot, so the zero-shift code moved to 10 and those offsets
ask for codes 12 to 19.

Decision bench caught the zeroed VX
-----------------------------------

Once VX rested on VTHR, the decision bench's first crossing of VX through VTHR
was a few-millivolt wiggle at the period's first edge, and it printed a fine
delay of 0.14 ns. Crossings now count only from 6 ns after the edge, when
PRESET has pulled VX down, and the bench reads 2.91 ns at slow_cold.

Sink off level behind poly
--------------------------

VCN_LO, the gate level that turns the fine sink's N2 and N3 off, sat behind
about 1 MΩ of poly. Both gate swaps of every fine phase dump charge into it, so
it was pumped from 0.35 to 0.45 V at tt during every frame. It now sits on a
low-Vt diode (w = 32 µm, l = 0.5 µm) fed 2.5 µA by its own cascoded mirror, 0.19
to 0.26 V below VCN over the corners, with a time constant of about 7 ns on its
0.5 pF. XPM3 went from 5 to 3.1 µA, so VCN itself stays where it was and the
headroom row still reads 12.6 mV at slow_cold.

Whole-converter runs still slow
-------------------------------

After the comparator started zeroing itself, one convert run (262 periods)
cost 4.1 to 4.3 s of CPU a period by ngspice's rusage on a machine running
about ten simulations on eight cores. The trim run's 71 periods took 25,600
time points, a quarter of them rejected, at about four iterations each, and
its 30 power-up periods cost about as much as frame periods. Idle and tracking
periods are nearly as busy as amplify periods, because every CLK edge still
runs the delay chain, the break window, the top-plate and input switches and
now the zeroing switch.

We tried the simulator's settings on the trim run at tt, all under the same
load, and compared iteration counts, which the load does not change:

- Gear integration took 38 % more time points. Dropped.
- A 1 ns step cap in place of 0.5 ns saved 4 % of the iterations and left the
  codes alone. Not worth giving back the margin that the phase latch needs.
- trtol = 10 gave exactly the same time points as the default.
- chgtol = 1e-13 halved the iterations but moved the second trim code by one
  LSB. Dropped.

What helped is to stop paying for power-up twice. Only the trim frames start
from a supply ramp now. The tester writes the word into a converter that is
already powered, so the eight test frames start from the DC operating point
with the word applied, eight periods after the start of the run, and the
recovery bench's lone reference conversion does the same. A run is 240
periods instead of 262, and the codes at tt were unchanged (17.6 CPU-minutes
under the same load against 18.2).

Drawn stage too slow for its period
-----------------------------------

The first layout of residue_stage passed DRC and LVS, but at slow_cold the
extracted stage did not finish its fine phase inside the 50 ns period, so the
decision bench found no fine trip. The channel-routed layout puts about 140 fF
of wiring on OUT, 55 to 60 fF on TA, TB and each bottom-plate net, 37 fF on VX
and 10 to 25 fF on each of the comparator's inner nets, far beyond the
schematic's estimates. PRESET came 3.5 ns later, and the coarse decision took
3.1 ns instead of 1.6 ns. Adding 8 to 20 fF to the comparator's O, GT, T and YB
in the schematic alone was enough to lose the fine trip, so the comparator was
the weak point.

Because the fine phase has to remove the coarse overshoot at a tenth of the
coarse ramp, every nanosecond of coarse decision costs about ten of fine phase.
The stage now has margin for real wiring:

- The input pair is half as wide (w = 12 µm), since zeroing has removed the
  need for area, and the tail runs at 240 µA.
- The threshold inverter's NMOS is 6 µm wide and its pull-up has l = 0.25 µm,
  so T moves faster both ways. The first buffer gate has wider NMOS devices,
  which raise its threshold, so T need not fall as far.
- The coarse source is 60 µA and the fine sink 7.5 µA, which shortens the fine
  phase for a given coarse decision delay. The sink devices grew to 45 µm to
  keep their current density, and the saturation margin at slow_cold reads
  13.7 mV.
- PRESET ends about 1 ns earlier (XD4's load halved).

With the extracted stage at slow_cold and trim code 31, the decision bench now
reads a fine delay of 3.88 ns and the sink stops 2.5 ns before the next edge
(`signoff sim signoff/residue.toml decision --corner slow_cold`). The margin
against the 4 ns row is small. A tighter layout of the comparator core is the
next step to widen it.

The MIM array's dummy ring also floated: each dummy's plates were shorted but
tied to nothing, and ngspice reported a singular matrix on their nets, which
our benches treat as a failed run. The ring is now one net tied to VSS.

Coarse source at hot corners
----------------------------

The crossed-corner runs found the headroom bench at −55 mV (ss, 1.62 V,
125 °C) and −117 mV (ff, 1.62 V, 125 °C), and a fine overshoot of 170 mV at
the latter. With the source off, P3 pulled PX down to only 0.7 to 0.9 V, while
P2's gate stayed on VCP. Once OUT rose about 0.4 V above VCP, P2 conducted with
OUT as its source, up to 39 µA during the fine phase and 1.5 µA through the
hold. The same path made the held residue sag at fast_hot.

P3 is now a twin of P2 with its drain on VSS. The source is steered by the two
gates: the running device's gate sits on VCP and the idle one's on VDD, so PX
never moves and the idle cascode is firmly off. VCP takes a cascode gate's
charge at every swap, so its capacitor grew from 0.5 to 3.2 pF. The fine
overshoot now reads 15 mV at ss, 1.62 V, 125 °C and 25 mV at ff, 1.62 V,
125 °C (`signoff sim corners/crossed.toml decision --corner
slow_hot,fast_low_hot`). The headroom misses at those two corners are a
matter of the cascode's V_DSAT at 125 °C and 1.62 V, not of the steering.
They remain listed with the crossed-corner results.

Slow simulation of the drawn stage
----------------------------------

With Magic's extraction in place of the schematic, the trim run of the convert
bench cost 1,129 s of CPU against 357 s on the schematic, with the same number
of time points and iterations. Magic writes every finger of a wide or
multiplied device as a device of its own (725 transistors against 442 groups),
and each brings the kit model's inner nodes, so the circuit grew from 3,830 to
5,359 equations. Its 3,100 capacitors, most of them couplings under 1 fF, also
filled the matrix.

`make extracted` now reduces the extraction for simulation
(layout/reduce_extracted.py). Parallel fingers of the same width and length
become one device with m set to their count, and couplings under 1 fF (about
an eighth of the wiring capacitance) move to ground on both of their nets.
Larger couplings stay. The reduced netlist matches the schematic in signoff's
check, and the extracted decision bench reads the same fine delay within
0.05 ns. A trim run then cost 639 s under a heavier load, and the circuit is
back to 3,944 equations.

First frame read 0 at slow_cold
-------------------------------

In the first run of the drawn stage with mismatch, the first trim frame of
seed 2 at slow_cold read 0 instead of about 58. The coarse source hardly
charged OUT in that frame (0.7 V/µs instead of 55 V/µs). VCP, the cascode
gate of the source, hangs on a 3.2 pF capacitor since the twin steering went
in, and only 2.5 µA charged it after power-up, so it had not settled 2 µs
after VDD. VCP's diode now runs at 10 µA (four times as wide, so VCP stays
where it was), and it settles to 5 mV within 0.49 µs at slow_cold. The power_up
bench checks VCP as well now, and its row still reads 1.24 µs at slow_cold,
set by VTHR.

Top of the range unfinished at slow_cold
----------------------------------------

With the reduced extraction, the stage bench at slow_cold found the fine phase
still running at the end of the period for a residue of 1.2 V (0.7 V in, digit
−1). That input's preset lands about 3 ns later than the others, because OUT
starts from the middle of the range. The fine sink went from 7.5 to 10 µA
(its devices to 60 µm, same density), which shortens the fine phase by about
a quarter. The extracted decision bench now reads a fine delay of 3.03 ns
with the sink stopping 6.8 ns before the next edge, and the stage bench
finishes every point.

Offsets of the drawn stage
--------------------------

The faster sink and the drawn stage's wiring moved the stage bench's offset at
OUT to −44, −47 and −29 mV at tt, slow_cold and fast_hot, about −10, −11 and
−7 LSB untrimmed, and its gain to about 1.98 (−1 %). With the zero-shift code
at 10, slow_cold would have asked for a word beyond 31. The fine string now
has 58 units (0.809 mV a code at VX), the zero-shift code is 2, and tap 31 is
the top of the string. The range covers untrimmed offsets from −14.5 to +1
LSB, and those offsets ask for codes of about 15 to 24. The stage bench reads
a step of 0.51 LSB at fast_hot with this string. The spread of the untrimmed
offset over the corners is about 4 LSB, at the edge of the plan's budget, and
the gain error comes from the wiring around the capacitor array, which a
tighter layout would reduce.

Clock edges that did nothing
----------------------------

With the drawn stage, a convert run still cost 3.9 to 4.4 s of CPU a clock
period in CI against the 2.2 s budgeted. A trim run at tt spent about 280
time points on every idle or tracking period against about 400 on an amplify
period, because every CLK edge ran the stage's delay chain, break window and
switch drivers, its zeroing switch and the sub-ADC's strobe chains, even where
nothing changed.

The clock of the stage and the sub-ADC now comes through a gate in adc_core
(circuits/clock_gate.spice). It rests low while the converter is idle, as a
standard clock gate with START, BUSY and RST_N as its enable, and high over
periods 0 to 9 and 18 of a frame, where the comparator then zeroes without a
break. The stage and the sub-ADC themselves are unchanged. Three first cuts
failed on the way:

- The input switch followed TRACK itself, so that the stage would need no edge
  to start tracking. TRACK falls 0.7 ns after the sampling edge, but the top
  plates of the drawn stage open only about 1.2 ns after it at tt, so S_in's
  charge reached bank A while its top plate still listened. The first residue
  moved by −2.6 mV for a 0.45 V input and +3.4 mV for 0.95 V, and the trim
  frames read 52 and 184 instead of 53 and 182. The track latch stays, and the
  gate passes the edge that starts a frame.
- With the sub-ADC on a clock that rested from period 18 to period 10, its
  FINAL, held from each CLK-low phase, stayed high through the rest, and its
  reference switched from VMID back to VTL only at the CLK fall just before the
  sampling edge. That kicked VTHR up by 2.8 mV in every frame but the first.
  The clock now runs in period 19, eleven periods before the sampling edge.
- Any change to the stage's netlist makes layout/residue_stage.py place the
  stage anew. Two versions that rewired the track latch instead moved the
  stage bench's offset at OUT at tt from −44 mV to −52 and −61 mV, which would
  have taken slow_cold past the end of the trim range. The gate therefore sits
  outside the drawn stage.

The trim run at tt then took 71,300 Newton iterations against 107,300 and
gave the same codes, with every residue of its two frames within 0.6 mV up to
the fifth amplify period.

Splitting the eight test frames into two runs of four, made side by side, did
not help. In a clean-clone CI run with eight convert benches at once, sixteen
simulations shared the eight cores, and each Newton iteration then cost about
9.2 ms of CPU against 2.5 ms with eight, so a convert run took 21 minutes
instead of about 16. The test frames are one run again.

Control outputs late at the slow corner
---------------------------------------

Through the stock OpenROAD flow on sky130_fd_sc_hd, the sequencer's control
outputs reach their ports 1.75 ns after CLK at the slow corner (ss, −40 °C,
1.60 V, with the 5 % derate): 0.65 ns in the two-level clock tree, 0.82 ns
of a reset flip-flop's CLK-to-Q and 0.29 ns in the port buffer. The
constraints hold them to 1 ns, so the stage's configuration latches get their
new values well inside their window. Without port buffers the outputs leave
straight from their flip-flops at 1.61 ns, and a netlist with a single
clkbuf_16 as the whole tree still gives 1.27 ns, because the flip-flop alone
takes about 0.95 ns into 20 fF at this corner. The slow-corner slack stays at
−0.61 ns and is listed. The stage's latch window closes about 2.2 ns after its
clock at slow_cold. A convert run at slow_cold with the d_cosim delay raised
from 300 ps to 1.21 ns, which puts the sequencer's outputs about 1.6 ns after
CLK, read the trim inputs as 52 and 181, took word 25 and gave the codes 2,
36, 73, 109, 145, 181, 217 and 251, exactly as the CI run of a603883 (decks of
that run with only the delay changed, run by hand). One corner with nominal
devices does not settle a later budget, so the constraint stays at 1 ns.

Model at the edge of its rows
-----------------------------

The real-number model built from the block benches gives 46.9 dB at tt and
44.6 dB at slow_cold, against 46 and 44 dB. At slow_cold the input switch's
time constant while tracking runs from 0.66 ns at 0.2 V to 4.7 ns at 0.9 V,
so a near-Nyquist input is sampled with a lag that depends on its level, up
to about 6 mV, and the third harmonic is at −46.5 dBc. With the same
parameters and a flat time constant the model gives 47.7 dB. The stretch row
(48 dB) is missed at tt because the bank gains of 1.986 and 1.980 cost about
2 dB against an ideal stage's 50 dB. The model's eight codes agree with the
transistors' within 1 LSB at tt, where it reads 52 instead of 53 at the first
trim input and takes word 24 instead of 23. The cause of that half-LSB
difference in gain is not found yet.

Simulation cost and the converter's time step
---------------------------------------------

One signoff run of adc.toml made 5.3 million Newton iterations, and a
whole-converter run at tt about 284,000 (63,000 for the trim frames, about
221,000 for the eight test frames), against budgets of 3.5 million and
200,000. Three things were found on the way to cutting it.

First, ngspice lowers trtol to 1 in any deck that holds XSPICE devices, and
prints "Reducing trtol to 1 for xspice 'A' devices". The converter's decks
have the sequencer in d_cosim and its bridges, so they have always run at
trtol = 1, whatever the options say (only `set xtrtol` overrides it). That is
why an earlier trial of trtol = 10 gave exactly the same time points. The
stage bench has no XSPICE device and ran at the default of 7.

Second, trtol is what sets the residues' accuracy, not the step cap. We ran
the stage deck's main run (fifteen points at tt) once for each setting and
compared its settled residues with a run capped at 0.1 ns at trtol = 1 and one
capped at 0.05 ns at the default trtol. These were single runs with scripts
kept outside the project, on the drawn stage of commit 747d25b.

.. list-table::
   :header-rows: 1

   * - trtol, step cap
     - Newton iterations
     - largest residue difference from 0.1 ns at trtol 1 (mV)
   * - 7, 0.5 ns (the old converter setting, were it not for XSPICE)
     - 30,374
     - 1.56
   * - 7, 0.2 ns (the old stage bench)
     - 40,705
     - 0.72
   * - 7, 0.1 ns
     - 61,130
     - 0.26
   * - 3, 0.5 ns
     - 40,521
     - 0.77
   * - 2, 0.5 ns
     - 46,389
     - 0.42
   * - 1, 0.5 ns
     - 57,619
     - 0.06
   * - 1, 1 ns
     - 55,430
     - 0.06
   * - 1, 5 ns
     - 54,663
     - 0.16

Raising chgtol to loosen the small digital nodes does not work, because the
comparator's inner nodes carry charges of the same size: at trtol = 1 a chgtol
of 7e-14 C gave 1.31 mV and 2e-13 C gave 2.0 mV. A reltol of 2e-4 at the
default trtol gives 0.10 mV for about the same cost as trtol = 1.

The stage deck and the converter's decks now both run at trtol = 1 with a
1 ns cap. The stage's residues then agree with the converter's own tolerance,
which the model takes its parameters from. The cap stays, because long steps
can flip the phase latch (see above): one test frame read 175 instead of 182
at trtol = 2 with a 5 ns cap. The sub-ADC's threshold deck needs trtol = 1 as
well. At the default trtol its latches decided wrongly even at 24 mV of
overdrive, with a 0.1 ns cap too, while at trtol = 1 the trip levels with a
0.5 ns or a 5 ns cap equal those with 0.1 ns within 3 µV. The converter's
latch decisions, made at trtol = 1, can therefore be trusted.

Third, most of the time points are spent on clock edges. In one test frame at
tt, the clock's own path (the bench's CLK node, the input buffer, the core's
clock gate and the stage's clock inputs) was the fastest-moving node in about
2,000 of the 4,600 steps shorter than 0.1 ns, and the stage's delay chain,
break window, latches and switch drivers in most of the rest. Those are steps
that the accuracy needs, so what is left to cut lies in the circuits: fewer
gates in the clock path and fewer switching stages in the sampling network.

What went in besides the settings:

- The model bench no longer makes its own production test on transistors.
  The convert bench's nominal runs at 20 MHz characterise the blocks, build
  the model and compare its codes with their own, and they also give the
  stage's figures, so the stage bench runs only outside CI.
- Every converter run starts on the settled converter, one edge after a
  two-edge reset. The trim run at tt went from 71,400 iterations with its
  power-up to 54,100, with the same codes.
- The sub-ADC's threshold deck takes a 0.5 ns cap at trtol = 1, which halves
  its iterations (37,900 to 17,700 at tt).
- Every deck ends with ngspice's rusage, and .ci/run prints the sum over the
  run with the whole-converter run at tt.

The clean-clone CI run of b408dfe then made 4,717,085 iterations in the whole
of adc.toml, and 253,088 in the whole-converter run at tt, so both budgets
are still missed. That count covers every deck, where the 5.3 million of
fe8a33d covered only its four dearest benches. A trial that fed the bench's
clock straight into the core's clock gate, without the two inverters of
sim/adc.spice, took 7 % off a test frame. It would take away the buffer that
every digital input of adc_core has, so it was not kept.

Time points that the circuit sets
---------------------------------

After the cuts above, one test frame at tt (the input at 192.75, one frame on
the settled converter) makes 29,813 Newton iterations on 7,564 time points, of
which 1,919 were rejected. We tried the remaining simulator settings on that
frame and looked at where its accepted points fall. These were single runs
with scripts kept outside the project, at commit d490d23, on the drawn stage.

.. list-table::
   :header-rows: 1

   * - change to the frame's deck
     - Newton iterations
     - against the deck as it is
   * - none
     - 29,813
     -
   * - method = gear
     - 37,668
     - +26 %
   * - vntol = 1e-5
     - 29,161
     - −2.2 %
   * - abstol = 1e-10
     - 29,328
     - −1.6 %
   * - itl4 = 40
     - 29,813
     - none
   * - step cap 2 ns, 3 ns, 5 ns
     - 29,190, 29,132, 28,938
     - −2.1 %, −2.3 %, −2.9 %

The itl4 run changed nothing at all, so no time point failed for want of
Newton iterations, and every rejected point was rejected on truncation error.
Every run read code 182.

An amplify period has about 390 accepted points. About 190 of them fall in
the 9 ns after the rising edge, one stage after another: the clock path, the
sub-ADC's strobe and latches, the digit latches, the break window, the bottom
plates, the preset and the start of the source. About 40 fall in the fine
phase, and about 100 in the 10 ns after the CLK fall, where the sub-ADC's
strobe-end chain and the stage's delay chain return low one stage at a time.
The rest are 1 ns steps at the cap. A tracking period, with the stage's clock
at rest, has 107 points: about 28 on each clock edge and 1 ns steps between
them, which take about 1.5 iterations each.

So we tried a fast return of both delay chains at the CLK fall: a short
device beside the long one in each of the stage's four tap cells and in the
sub-ADC's five strobe-end inverters, so that every tap falls within a few
hundred picoseconds. The frame then took 29,496 iterations (−1.1 %) on 5,693
accepted points instead of 5,645, and its first residue moved by 0.05 mV. The
points follow the number of nodes that switch one after another, not how
slowly each of them moves, so the trial was not kept.

With the settings of the section above, the pin's clock buffers and these
trials, the budget has had three recorded attempts. It stays in
signoff/pending. The clean-clone CI run of c747353 made 4,740,985 iterations
in the whole of adc.toml (23,900 of them in the new tracking bench, the rest
as in b408dfe) and 253,088 in the whole-converter run at tt. What is left is
the number of stages that switch in sequence after each edge, which a stage
and sub-ADC with fewer timing steps would cut.

Centred trim stopped the top residue at slow_cold
-------------------------------------------------

We tried to centre the trim range with a fixed shift in the ladder. The fine
string grew to 88 units across the six middle units of the main string, with
tap 0 at 5 fine units above VMID, so that the zero-shift code became 16 at
21 units (about 10.5 LSB) above VMID. In `signoff sim` runs of the convert
bench at commit 96a9ee2 with nominal devices, the trim inputs then asked for
short corrections.

.. list-table::
   :header-rows: 1

   * - run
     - untrimmed offset (LSB)
     - trim word
     - largest code error (LSB)
   * - tt, 20 MHz
     - −0.5
     - 17
     - 1
   * - fast_hot, 20 MHz
     - +2.5
     - 11
     - 1
   * - tt, 40 MHz
     - −5.0
     - 26
     - 1
   * - slow_cold, 40 MHz
     - −7.5
     - 31
     - 3 (code 255 for 252)
   * - fast_hot, 40 MHz
     - −1.5
     - 19
     - 1

The run at slow_cold and 20 MHz failed in its stage characterisation. At the
last point (0.70 V in, digit −1, residue 1.20 V) OUT still moved by 2.32 mV at
the end of the period, against the bench's 2 mV. The preset held OUT near
0.05 V until about 8 ns after the edge, the coarse phase tripped at about
30 ns with OUT at 1.37 V, and the sink then needed about 16 ns to bring OUT
back to 1.19 V, so it stopped only 4 ns before the edge.

The cause is not the shift itself. At code 16 the stage is characterised at
the threshold where the production trim puts it at slow_cold (word 25 of the
old ladder is the same level), while the old zero-shift code 2 sat at VMID,
16.8 mV lower at VX, and hid this. The top of the range is as short of time
in the trimmed converter as it was at ss, 1.62 V, 125 °C in the crossed
corners. The ladder went back to zero-shift code 2 (commit cd989a4), and the
shift will return once the period's start is defined and the top residue
finishes with margin at every corner.

The shift came back after the period's start was moved earlier (next entry).
With tap 16 at 21 fine units above VMID, `signoff sim signoff/adc.toml convert
--corner tt,slow_cold,fast_hot --samples 0` and `make fast-clock` at commit
177ea1a read, with nominal devices:

.. list-table::
   :header-rows: 1

   * - run
     - untrimmed offset (LSB)
     - trim word
     - offset after trim (LSB)
     - largest code error (LSB)
   * - tt, 20 MHz
     - +2.5
     - 11
     - 0.0
     - 1
   * - slow_cold, 20 MHz
     - +0.5
     - 15
     - −0.125
     - 1
   * - fast_hot, 20 MHz
     - +6.5
     - 3
     - +0.125
     - 1
   * - tt, 40 MHz
     - −1.5
     - 19
     - −0.75
     - 2
   * - slow_cold, 40 MHz
     - −5.5
     - 27
     - −0.5
     - 1
   * - fast_hot, 40 MHz
     - +1.5
     - 13
     - +0.5
     - 2

The earlier start had moved every offset up by about 2 to 3 LSB, so fast_hot
asked for word 3, and a seed that moves it by the 2.5 LSB seen before would
clip at 0. The nominal offsets span −5.5 to +6.5 LSB over the corners and the
two clock modes (and +7.0 LSB at ff, 1.62 V, 125 °C in the crossed corners),
24 codes, so no single shift puts every one of them within 10 codes of 16.
Tap 16 now sits 17 fine units above VMID, 2 LSB lower, which should move the
words above to 15, 19, 7, 23, 31 and 17: fast_hot keeps room for its seeds,
and slow_cold at 40 MHz sits at the top of the range. The clean-clone CI run
of f3c6f87 read words 15, 19 and 7 at tt, slow_cold and fast_hot, and 15, 15,
13; 18, 19, 17; 6, 7, 5 with seeds 1 to 3, every code within 1 LSB and every
offset after trim within ±0.5 LSB; `make fast-clock` on the same circuits
(2220997) read 22, 31 and 17 at 40 MHz, each within 2 LSB. fast_hot's third
seed and slow_cold at 40 MHz lie outside the 6 to 26 that the plan aims for.
After the comparator's pair was widened (Noise held on CC while zeroing) the
CI run of c921a3e read words 13, 17 and 7, and 17, 15, 15; 21, 17, 19; 10, 7,
8 with the seeds, and `make fast-clock` at 1f9e567 read 20, 27 and 17.

Sequencer output window
-----------------------

The sequencer's control outputs change on the edge that starts the period
they configure, and the stage must take them on that same edge. To see how
late they may arrive, `make output-window` runs adc_core at slow_cold with the
sequencer replaced by sources at its bridge points, each output through its
own control buffer as in sim/adc.spice, and CLK driven at the sequencer's
clock pin, so the clock gate's delay counts as it does in the chip. The frame
is the sequencer's with two tracking periods and three amplify periods, on an
input of 0.908 V at trim code 31 (digits +1, 0 and −1 on banks A, B and A, then
a last bit of 1).

In the reference run every output arrives 0.5 ns after CLK. Each output alone,
then all five together, is moved to 1, 2, 3, 4, 6 and 8 ns until the converter
decides differently, and then once more halfway back. A run keeps the
converter's function when every amplify period still trips, no fine delay
moves by more than 0.05 ns, and every sub-ADC decision and digit latch reads
as in the reference, which is the plan's test (codes and fine delay
unchanged). The bench also reports a tighter window, up to the first run in
which an amplify period adds more than 0.2 mV to its residue (its change less
twice the change of the residue before it).

The figures below come from one run of `make output-window` at commit 4e4d33b,
which took 38 runs and 5,123 s of CPU on two cores of a machine that was also
running CI. An earlier run of the same judgement stopped at the bench's
30-minute time-out, because it now keeps stepping past a change of residue
alone, so the bench has 90 minutes.

===========  ==================  ==================  =======================================
Output       Codes and fine      Residues within     What changed first
             delay unchanged     0.2 mV up to
             up to
===========  ==================  ==================  =======================================
track        4.5 ns              4.5 ns              at 5 ns the track latch missed and no
                                                     period amplified
bank         3.75 ns             3.75 ns             at 4 ns the third amplify period lost
                                                     both trips
amp          3.5 ns              0.75 ns             at 1 ns the first amplify period added
                                                     0.445 mV, and at 4 ns it lost a trip
latch_en     8 ns                8 ns                nothing up to 8 ns
final_bit    8 ns                8 ns                nothing up to 8 ns
all five     3.5 ns              0.75 ns             as for amp
===========  ==================  ==================  =======================================

TRACK, BANK and AMP fail where they miss the configuration latches, and
LATCH_EN and FINAL never failed. The tighter window is set by AMP alone.
Moved to 1 ns it changes the first amplify period by 0.445 mV, and from 2 to
3.5 ns by 0.67 to 0.69 mV, with every trip and decision in place. VX already
differs from the reference by 0.3 to 0.65 mV between 3 and 6 ns after the
sampling edge, before the preset, so the charge of AMP's rising edge reaches
the amplifying bank's top plate once that plate floats. Referred to the input
that is about 0.06 to 0.09 LSB, nearly the same for every arrival after 1 ns,
and the trim takes it up with the rest of the offset.

The output constraint is half of the 3.5 ns window, so the control outputs
must arrive 1.75 ns after CLK at the slow corner, where the flow delivers
them about 1.6 ns after CLK (0.65 ns of clock tree and about 0.95 ns of a
dfrtp_1). The outputs cannot come earlier than that from the flow alone. Two
attempts failed:

- Without the dfrtp_1, dfrtp_2, dfrbp_1 and dfrbp_2 the flow used dfrtp_4
  everywhere, and the outputs arrived at 1.83 ns, because its output stage
  adds delay (1.17 ns CLK-to-Q into 22 fF, falling).
- Sink clusters of 32 or 40 (CTS_CLUSTER_SIZE, CTS_ARGS) left the clock tree
  at a root and four leaf clkbuf_16, 0.66 ns.

No flip-flop of sky130_fd_sc_hd switches in less than about 0.8 ns into 22 fF
at ss, −40 °C and 1.60 V, so the 0.375 ns that half of the tighter window
would ask for is out of the flow's reach. AMP's coupling into the floating
top plate stays listed. Either the redrawn stage keeps AMP's wire away from
the top plates, or the sequencer moves AMP's rise to the CLK fall before the
sampling edge, where the stage reads AMP only through its latches and the
arming latch stays clear until the preset. The hold side is not measured
here, and the constraints keep LATCH_EN and FINAL at their old values for
0.2 ns after CLK at the fast corner.

Two things in the bench itself failed first. At reltol 1e-3 a run that moved
only BUSY changed residues by 0.3 to 0.5 mV, so the bench runs at reltol 1e-4,
where that run moved them by 0.02 mV. The decision bench's sink stop, taken
where OUT's slope rises through half of the fine ramp, moved by 0.5 ns between
runs on 0.2 ns steps, so this bench divides the fine overshoot by the fine
ramp fitted over the nanosecond before the trip.

Block decks of the comparator and the charging sources
------------------------------------------------------

benches/blocks/comparator_tb.sp and charging_sources_tb.sp included a corner
header from a temporary folder of one machine and could not run from a clone.
They now take the PDK's typical models through $PDK_ROOT, with VDD, VCM and the
temperature set in the deck, and both run with `ngspice -b` from the
repository root. Several of their measures fail with the present blocks,
though. In charging_sources_tb.sp OUT never leaves the preset level, so no
trip is found, and comparator_tb.sp reads a fine delay of 35 ns and finds no
trip after the last step. Both decks predate the comparator's offset
cancellation and hold AZ low, and no configuration runs them.

Input switch lag that follows the level
---------------------------------------

S_in is the same low-Vt transmission gate as the C1 bottom-plate switches
(NMOS 4/0.15, PMOS 8/0.35). The tracking bench
(`signoff sim signoff/adc.toml tracking --corner slow_cold`, the drawn stage of
d490d23 with a 10 mV step through 500 Ω at each of eleven levels) read its time
constant as 0.66 ns at 0.2 V and 4.57 ns at 0.9 V, a spread of 3.90 ns. For the
498.5 kHz test sine that is a lag of 6 to 7 mV at the peaks, and the model put
the third harmonic near −46.5 dBc. Near 0.9 V at slow_cold both halves are
weak: the NMOS has little gate drive left, and the PMOS source sits 0.7 V
below its well, which raises its threshold. The tracking_spread row holds the
spread to 0.5 ns at slow_cold, and it is pending at 3.90 ns.

We did not boost the NMOS gate. A bootstrapped gate at VIN + VDD stands up to
3.2 V above the grounded body at 1.98 V, beyond what the 1.8 V devices are
rated for, and an isolated well is not something the layout script draws.
A wider gate of the same devices was tried instead, as its own subcircuit with
an NMOS of 24/0.15 and a PMOS of four copies of 24/0.35. On the schematic at
slow_cold the NMOS width made almost no difference above about 24 µm, while
the PMOS set the spread (0.40 ns with 64 µm, 0.31 ns with 96 µm). One 96 µm
PMOS failed DRC (LU.3, diffusion more than 15 µm from an n-tap), so it was
drawn as four copies.

.. list-table::
   :header-rows: 1

   * - corner
     - old gate, τ (ns)
     - wider gate, τ (ns)
     - old spread (ns)
     - wider spread (ns)
   * - slow_cold
     - 0.66 to 4.57
     - 0.51 to 0.85
     - 3.90
     - 0.34
   * - tt
     - 0.80 to 1.86
     - 0.65 to 0.89
     - 1.06
     - 0.24
   * - fast_hot
     - 0.75 to 1.19
     - 0.62 to 0.81
     - 0.44
     - 0.20

The wider gate did not go in, because the stage around it failed twice at
slow_cold. In the first version the NAND that drives S_in (XESI) was enlarged
for the 0.3 pF of gate, which loaded a_qn, delayed the AMP latch and with it
the first preset of a frame, to 6.5 ns after the edge. The stage bench's top
point (0.70 V in, digit −1, residue 1.20 V) then still moved by 5.26 mV at the
end of its period (model bench at slow_cold, commit 76b0f6b). In the second,
a two-inverter buffer drove the gates and XESI kept its size. The top point
finished, but the layout script had placed and routed the stage afresh, and
VTHR at the end of each amplify period now alternated with the bank, 1.0 mV
above and 1.6 mV below its first value, so the bench's check on VTHR (2 mV over
the run) stopped it. The script gives every netlist change a new floorplan, so
we keep the old switch until the stage is drawn by hand, where the wider gate
can be placed without moving VX's neighbours. With the buffer, S_in opened
2.60 ns after the sampling edge in the tracking bench, against 2.89 ns with
the old gate, and the spread was 0.34 ns.

A third attempt put the same wider gate, with the buffered drivers, on the
earlier period start of the next entry and the centred trim (commit 177ea1a
with the gate added, outside main). The tracking bench read a spread of
0.34 ns at slow_cold (0.51 to 0.85 ns), but the stage bench at ss, 1.62 V,
125 °C stopped at its top point, with OUT still moving by 2.51 mV at the end
of the period, where the old gate leaves that point's sink stopping 6.2 ns
before the edge. The gate's drains, gate overlap and its wiring (OUT's
extracted wiring grew from 139.7 to 154.4 fF) add about 0.1 pF to OUT's load
of about 0.72 pF, and both ramps slow in proportion, by some 4 ns in total
for the top residue. So the wider gate needs OUT's other load to shrink
first, which the hand-drawn stage can do (the channel router puts 140 fF of
wiring on OUT); the row stays pending until then.

First amplify period started late at ss, 1.62 V, 125 °C
-------------------------------------------------------

At ss, 1.62 V and 125 °C the stage bench's top point (0.70 V in, digit −1,
residue 1.20 V) still moved by 3.62 mV at the end of its period
(``signoff sim corners/crossed.toml stage --corner slow_hot`` at 95b27f8). We
reran the bench's deck at trim code 2 with the timing nodes saved, at that
corner and at slow_cold, and timed each event from the CLK edge with scripts
kept outside the project. In the stage
bench every amplify period is the first of a frame, since each point tracks
and then amplifies.

tap_e, which ends the break and the window, came 5.03 ns after the edge at
slow_hot and 4.53 ns at slow_cold, but the period started well after it:

- The configuration latches opened at tap_l, 1.4 ns before tap_e, and their
  minimum inverters, loaded by the drawn wiring, took about 1.9 ns to pass a
  new value. AMP's latch (a_q) settled 0.7 to 0.9 ns after tap_e, and the
  preset, which waits for it, began 6.29 ns after the edge at slow_hot.
- The break and top-plate drivers were minimum gates, so the amplifying
  bank's top plate joined VX about 2 ns after tap_e, after the preset.
- The preset device and PRESET, which enables the charging sources, ended
  together. The enable then took 1.5 ns through charging_sources to steer
  the source, so OUT sat at the preset level until 10.5 ns at slow_hot.
- At slow_cold the preset ended before the sampling bank's top plate had
  returned to VCM, and that return kicked OUT up by about 0.25 V, a head start
  of about 3 ns that slow_hot, whose preset lasted longer, did not get. The
  two corners started their ramps 3.5 ns apart though tap_e differed by
  0.5 ns.

The stage now starts a period in one order from the CLK chain. The latches
open with the window at tap_w and their inverters are twice as wide, so AMP's
latch settles 0.06 ns after tap_e at slow_hot and 0.48 ns after it at
slow_cold, where it took 0.66 and 0.94 ns; they still close where they did,
so the sequencer's output window is unchanged. The preset device then pulls
OUT down, and the break ends through a wider NOR and inverter and wider
top-plate drivers. PRESET has its own gate and ends at a new tap, tap_s, one
short delay after tap_e, so the source's steering settles while the preset
device still holds OUT, and OUT starts to rise as the device lets go at tap_p
(within about 0.3 ns at slow_hot).
The preset still comes about 0.8 ns before the top plates join, so the
floating top plates dip to about −0.13 V for that time. By the diode law the
junction charge that this draws at 125 °C is of the order of 10⁻¹⁹ C (our
estimate, not simulated apart), far below the 0.1 fC that would show at OUT.

The same runs after the change, at trim code 2 (commit 148cd1d) and at code
16 of the centred ladder with tap 16 at 21 fine units above VMID (bb80877), in
ns after the edge:

=====================  ==============  ==============  ==============
event                  slow_hot, old   slow_hot, new   slow_cold, new
=====================  ==============  ==============  ==============
tap_e                  5.03            4.92            4.39
AMP latch settled      5.69            4.98            4.87
preset on              6.29            5.61            5.50
PRESET off             9.01            6.93            6.40
source steered         10.50           8.43            8.05
sink stops, code 2     46.01 (3.99     43.07 (6.93     41.27 (8.73
                       before edge)    before)         before)
sink stops, code 16    —               43.77 (6.23     42.30 (7.70
                                       before)         before)
=====================  ==============  ==============  ==============

The old circuit at slow_cold, code 2, stopped its sink 7.36 ns before the edge.
At tt and fast_hot the top point's sink now stops 12.5 and 16.5 ns before the
edge at code 16. The full stage bench finished every point at slow_hot and
slow_cold, at code 2 and at code 16 (tt failed its own VTHR check at code 16,
next entry). While amplifying the top point, OUT peaks at 1.370 V at slow_hot
and 1.359 V at slow_cold at code 16 with tap 16 at 21 fine units above VMID.
A code moves VTHR by one fine unit, 0.8 mV, and OUT's peak by about 1.9 mV
(VX to OUT gain 2.3), so with tap 16 now 4 units lower a word of 26 peaks
near 1.38 V at slow_hot, inside the headroom row's sweep to 1.40 V; at the
hot, low-supply corners the row's miss itself stays listed
(crossed_headroom).

Operating point that left a latch half-way
------------------------------------------

With the wider latch inverters the stage bench at tt failed on its own VTHR
check: VTHR moved by 6.31 mV over the run, rising from 699 mV at the operating
point to 716 mV, its ladder value at code 16, with the ladder's time constant
of about 0.2 µs (``signoff sim corners/crossed.toml stage --corner tt`` at
bb80877). The operating point had left bank B's configuration latch half-way,
both outputs at 0.87 V, which turned on both of that bank's top switches and
tied VTHR through VX to VCM until the first edge wrote the latch. At the old
zero-shift code VTHR sat at VCM, which hid it. The bench now starts the four
configuration latches as the idle periods leave them (tracking, no bank
amplifying), with an initial condition on their outputs. In a short transient
of the same deck VTHR then starts at 716.8 mV at tt, and the convert bench at
tt, which runs the same stage deck for the model, passed at commit 177ea1a.

Sink run with its arming latch clear at ss, 1.62 V, 125 °C
----------------------------------------------------------

The convert bench at the crossed corner slow_hot stopped in the noise model's
run of the fine sink (commit 177ea1a): the load capacitance came out at
8.4 fF, below one bank. The run holds the sink on through its inputs and a
.nodeset on the phase latch, but the arming latch of charging_sources is
bistable while PRESET is low, and at that corner ngspice found the operating
point only by gmin stepping, which drops every .nodeset, so the latch came
out clear and the sink drew 84 nA. A .nodeset on ARM and a higher iteration
limit changed nothing. The deck now holds ARM at VDD with a source, as the
preset leaves it in a running period (commit 17b88ae), and a copy of the
slow_hot deck then read 9.97 µA. The whole converter has not yet run at that
corner with the fix.

Noise held on CC while zeroing
------------------------------

The noise bench counted the comparator's zeroing as the switch's and the
diode's kT/C on CC (2kT/C over the preamplifier's gain, 99 µV at the input at
fast_hot). While AZ is high, though, O drives CC into the diode-connected
threshold inverter, so CC holds the preamplifier's own wideband output noise
when the switch opens, and the bench never ran a .noise in that state. A
.noise of v(O, GT) in the zeroing state, integrated from the frame rate
(1 MHz, below which the noise is still there at the decisions and cancels) to
100 GHz, gives 1.38, 1.17 and 1.46 mV rms across CC at tt, slow_cold and
fast_hot. Over the gain of 6.9, 8.5 and 4.6 it is a trip-point error of 0.2 to
0.3 mV at VX for the whole frame, a slow term. The noise bench now uses it,
and the estimate read 0.2208, 0.1468 and 0.3637 LSB rms (signoff sim of the
noise bench at d8af765), so fast_hot missed 0.3 LSB.

ngspice's per-device summary of the same .noise at fast_hot put 80 % of the
held noise on the mirror (XN1, XN2) and 18 % on the pair: the 12/0.35 pair had
a gm of 0.51 mS against the mirror's 1.19 mS at that operating point. The held
noise at VX is the preamplifier's input
noise over the time constant of O on CC, so at a given zeroing settling only a
quieter preamplifier helps. Attempts, each with the noise bench at fast_hot
and the zeroing bench at slow_cold (20 ns allowed), on the schematic
comparator and the extraction of 7d287fd:

- CC four times larger (14 by 14 µm): the held noise at VX fell from 321 to
  174 µV, but zeroing took 51 ns.
- A mirror of lower gm: with the old pair, 4/0.5 and 3/0.5 raised D by 0.18
  and 0.25 V at fast_hot and the gain fell to 2.8 and 1.9; with a 48/0.4
  pair, 6/0.3, 5/0.35 and 4/0.4 gave gains of 5.4, 4.5 and 3.0 and estimates
  of 0.2601, 0.2801 and 0.3732 LSB, against 0.2567 with the old mirror (old
  extraction).
- The mirror degenerated by poly resistors (res_high_po_0p35, l = 1 and 2):
  the gain fell to 1.9 at fast_hot with l = 1 (the l = 2 run there gave no
  figures) and zeroing took 46 to 56 ns.
- A tail of 30 bias units with CC at 8 by 8 µm and a 24/0.4 or 36/0.4 pair:
  0.2892 and 0.2902 LSB, zeroing 18.9 and 18.2 ns; 36 units with CC at 8.5 by
  8.5 µm and the 24/0.4 pair: 0.2982 LSB and 20.6 ns. The preamplifier's
  thermal term did not fall with the current.
- A wider pair alone: 24/0.4, 36/0.4 and 48/0.4 gave 0.2997, 0.2879 and 0.2797
  LSB at fast_hot on their own extractions, with zeroing at 16.2, 15.6 and
  15.4 ns; on the old extraction 60/0.4 and 72/0.4 gained 0.010 and 0.017
  LSB over 48/0.4, with still more capacitance on VX.

The pair is now 48/0.4, with a gm of 0.87 mS at fast_hot. Its longer gate halves the pair's output conductance,
so the gain at balance rises to 5.9, 9.7 and 12.0 at fast_hot, tt and
slow_cold, and O settles on CC about as fast as before. Its gate adds
capacitance on VX that the tail half follows, so the ramp divider that refers
the noise to the input drops (1/(2β) 1.79 at fast_hot, was 1.55), while the
stage bench's trim step, a static shift, stays at 0.495 LSB there (0.499
before). Runs at 951ea94: noise 0.1641, 0.1105 and 0.2797 LSB rms at tt,
slow_cold and fast_hot; zeroing settling 12.1, 15.4 and 11.5 ns with phase
margins of 71.0°, 51.0° and 78.2°; the fine decision delay of the extracted
stage 2.46, 3.37 and 1.57 ns. The mirror still makes most of the held noise;
a quieter mirror needs more headroom at D than the pair leaves at fast_hot.

Samples taken from the other bank's residue
-------------------------------------------

Every amplify period but the first of a frame samples OUT while the other
bank amplifies. The stage bench ran each point as one input tracked from VIN
and one amplify period, so it never saw such a period, and the model, built
from its fit, treated every period like the first. The stage bench now ends
with four chains of four amplify periods, banks in turn, and fits each bank's
periods that follow the other bank against that bank's own line:
k (previous reference − VCM) + h (input − VCM) + f. The model adds the same
terms, and the project's row cross_coupling holds |k| to 0.002.

On the stage of 66f9715 at tt, with every coupling on TA and TB kept in the
reduced extraction (it had moved 0.89 fF between TB and bank A's C1 bottom
plate to ground), the bench read k = 0.0061 and 0.0035, h = −0.0201 and
−0.0206 and f = 6.7 and 8.0 mV for banks A and B. The same bench on the
schematic stage read k and h within 0.001 of zero (f = 6.2 mV, the charge
that VX still holds from the other bank's period). With these terms the
model's near-Nyquist sine fell from 46.85 to 43.56 dB at tt (the CI run's
parameters of c921a3e with the terms added); h was most of it, each −0.005
of h costing about 0.8 dB.

The cause was found by moving groups of the extraction's couplings to ground
and rerunning the stage bench at tt (build/exp, outside signoff):

- Grounding TA to bank B's C1 bottom plate (1.65 fF) and TB to bank A's
  (0.89 fF) took k to zero and h to −0.013 and −0.016. Each bank's top plate
  is floating when the other bank's C1 bottom plate leaves its reference for
  OUT, and that step reaches it.
- Grounding TA to TB, VX's couplings, OUT's couplings or the comparator's
  left h unchanged. With every coupling grounded h was still −0.008. Removing
  the logic nets' wiring capacitance as well brought it to −0.002, so the rest
  was timing.
- Probe runs showed why. With the drawn wiring the top plates let go of the
  sample 1.0 ns after CLK at tt, five gates on, while the sub-ADC's strobe
  started at 0.4 to 0.5 ns and its latches kicked a few mV onto OUT that
  depend on where OUT lies against the taps. A first period had OUT held by
  the input switch through the kick; a later one sampled the other bank's
  residue with the whole kick on it.

Attempts, each with the stage bench at tt:

1. The layout script rewired the array and the switch rows so that each
   bank's plates run on their own side (d483ffb): TA to bank B's C1 bottom
   plate fell to 0.14 fF and TB to bank A's to 0.14 fF, and k fell to −0.0003
   and +0.0018. But VTHR's track now ran beside bank A's bottom-plate switch
   gates and XSXT's two gates no longer cancelled, so VTHR moved by 3.1 to
   3.4 mV from period to period at every corner and the bench stopped on its
   own VTHR check.
2. VTHR on a shielded track of its own, with XSXT's devices reordered
   (edbe6a4): VTHR's coupling to switching nets fell from 8.5 to 2.1 fF and
   it moved by 0.65 mV over the run. k = −0.0013 and −0.0016, h = −0.008 and
   −0.011.
3. The sub-ADC's strobe starts after the top plates let go (a8eb6d5): two
   inverters of L = 1 and one of L = 0.5 in its start chain put it at 1.39,
   2.02 and 1.14 ns at tt, slow_cold and fast_hot, 0.34 to 0.48 ns after the
   top plates, with the latest decision 1.0 to 1.4 ns before the digit
   latches close. On the layout of attempt 1 this took h to −0.0035 and
   −0.0044. Stronger drivers on the path from CLK to the top-plate switches
   (four times the NAND pull-ups, three times the inverters' pull-downs) did
   about as well as the later strobe and nothing more with it, so they were
   left out.

The first four chains gave bank B only low inputs after VREFP and only high
ones after VREFN, so its fit could not tell k from h (at slow_cold it read
k = −0.0054 and h = −0.024 from shifts that all lay within 1 to 4 mV). The
chains now start from 0.275, 0.85 and 1.125 V, 0.85 V once on each bank
first. On the final stage (edbe6a4 with the sub-ADC of a8eb6d5), the model
bench at c18dd20 (signoff sim at each corner, outside CI) read k within
0.0003 of zero on both banks, h of −0.0014 and −0.0004 at tt, −0.0031 and
−0.0015 at slow_cold and −0.0030 and −0.0034 at fast_hot, and SNDR of 48.28,
45.23 and 46.98 dB. The convert bench at slow_cold on the same circuits kept
every code within 1 LSB of the ideal and of the model, with a trim step of
0.459 LSB.
