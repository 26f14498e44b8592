Datasheet
=========

dewtrim-cbsc-telemetry-adc is an 8-bit, 1 MS/s cyclic ADC for SKY130. One
comparator-based switched-capacitor stage is used seven times a conversion,
with two capacitor banks taking turns, and a 1.5-bit sub-ADC of two StrongARM
latches decides each digit. A 5-bit trim word moves the comparator threshold
in steps of about half an LSB to cancel the offset that the fine phase's
overshoot leaves.

Operation
---------

A START seen on a rising CLK edge begins a 20-period frame. The input is
tracked for eleven periods and sampled on the edge that ends period 10. Seven
amplify periods follow. In each, OUT is preset to VSS, the coarse source
charges it until the comparator trips, and the fine sink brings it back until
the comparator releases. The digit of each period is read from the bank that
used it. CODE is presented with VALID in period 19, and a START on the edge
that ends period 19 starts the next frame at once.

The stage and the sub-ADC get their clock through a gate in the core. It
passes only the edges on which they act: the one that starts a frame and the
eight that end periods 10 to 17. The clock rests low while the converter is
idle and high through the tracking periods, where the comparator zeroes its
offset without a break. START has the same setup time to the rising edge as
for the sequencer, because the gate latches it while CLK is low. While RST_N
is low the clock runs.

.. image:: amplify_period.png

The plot shows the first amplify period of the decision bench at slow_cold
with trim code 31, on the extracted stage, from the CI run of c921a3e
(``python3 -m adcbench.plots`` on that run's folder draws it). OUT is
preset 5.6 ns after the edge, ramps up at about 55 V/µs, trips at VX = VTHR
and peaks near 1.37 V, and comes back down at about 10 V/µs to its residue,
and the sink stops about 7.4 ns before the next edge.

Power-up and trim
-----------------

After VDD and the references are up, the first START must wait at least
1.5 µs. Until then VTHR is still charging through the trim ladder, and the
comparator's zeroing and the charging sources' bias are still settling. The
power_up bench, which holds the references up before VDD rises, reads the
latest of these, VTHR at tt, at 1.19 µs in the CI run of 7a98028. CLK
may run and RST_N may be released during that time. The comparator zeroes
its own offset in the tracking periods of every frame, so nothing needs to be
done for it.

The trim word sets VTHR = VMID + (n + 1)·Δ, with Δ = 0.802 mV (one unit of
the ladder's fine string, 0.000802 of VREFP − VREFN), so one code moves the
residue by about half an LSB. The fixed shift of 17 units at the zero-shift
word 16 cancels most of the comparator's overshoot, so the corners and the
40 MHz mode ask for words either side of 16. The tester converts two inputs
with the word at 16, one 64.25 LSB above VREFN and one 192.75 LSB above, and
reads codes c1 and c2. The untrimmed offset is

   e = ((c1 + 0.5 − 64.25) + (c2 + 0.5 − 192.75)) / 2 LSB,

and the word written is n = 16 + ⌊−e / 0.5 + 0.5⌋, clipped to 0 to 31, which
covers untrimmed offsets from −7.5 to +8 LSB. For example, codes 62 and 190
give e = −2.0 LSB and n = 20. A higher word raises every residue. The word
must be written at the conditions of use. In our benches the trim frames and
the eight test frames each run on a converter that is already powered and
settled, as the tester meets it after the power-up time, and the power_up
bench checks that time on its own.

Pins
----

See the table in the README.

Characteristics
---------------

The residue stage is drawn, and every figure marked extracted comes from its
extraction (reduced for simulation) inside the converter or loaded by its
next stage. All figures are from `.ci/run` on a clean clone of commit
7a98028, named in the README's results table, except the 40 MHz table below. Noise figures are estimates.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - From
   * - Largest code error after trim, nominal devices (LSB)
     - 1
     - 1
     - 1
     - 1 at tt, 2 at every corner
     - extracted
   * - Largest code error after trim, seeds 1 to 3 (LSB)
     - 1
     - 1
     - 1, 1, 2
     - 2
     - extracted
   * - Offset after trim, nominal devices (LSB)
     - −0.125
     - 0
     - +0.5
     - within ±1
     - extracted
   * - Untrimmed offset (LSB) and trim word, nominal devices
     - +2.0, 12
     - +0.5, 15
     - +4.5, 7
     - reported
     - extracted
   * - Trim words, seeds 1 to 3
     - 13, 14, 9
     - 15, 17, 14
     - 7, 7, 0
     - reported
     - extracted
   * - Power (mW)
     - 0.897
     -
     -
     - at most 1.2 at tt
     - extracted
   * - Trim step (LSB per code)
     - 0.484
     - 0.459
     - 0.491
     - 0.45 to 0.55
     - extracted
   * - Fine decision delay (ns)
     -
     - 3.37
     -
     - at most 4 at slow_cold
     - extracted
   * - Power-up settling (µs)
     - 1.19
     - 0.89
     - 0.89
     - at most 1.5
     - extracted
   * - Saturation margin of the charging devices (mV)
     -
     - 2.40
     -
     - at least 0 at slow_cold
     - schematic
   * - Switch on-resistance (kΩ)
     -
     - 4.03
     -
     - at most 5 at slow_cold
     - schematic
   * - Spread of S_in's tracking time constant, 0.2 to 1.2 V (ns)
     -
     - 3.92
     -
     - at most 0.5 at slow_cold (pending)
     - extracted
   * - Input-referred noise, estimate (LSB rms)
     - 0.165
     - 0.110
     - 0.278
     - at most 0.3
     - extracted and schematic

The stage's gain is about 1.98 rather than 2 (stage bench, −1 %), because of
the wiring around the capacitor array. It bends the transfer by about one LSB
between the ends and the middle of the range. Two noise terms are the
largest. The noise that the comparator's zeroing leaves on CC, 0.38 mV
referred to the input at fast_hot, stays for the whole frame, so it weighs
four times in the total. The preamplifier's own thermal noise at each
decision, 0.58 mV there, weighs 4/3; the preamplifier is broadband, so its
noise bandwidth is close to 1/(4 τ_o). The noise bench of the same run
prints every term.

40 MHz mode
-----------

With a 40 MHz clock (2 MS/s) IBIAS is raised to 25 µA, which scales every
current of the stage by 2.5, and the converter must be trimmed again in that
mode. ``make fast-clock`` at commit 1f9e567 ran the production trim and the
eight test inputs with nominal devices at the three corners, on the circuits
before each bank's plates were wired on its own side and the sub-ADC's strobe
moved later. The specification asks for 2 LSB at 40 MHz as a stretch row at
tt, which CI runs. On the present circuits the CI run of 7a98028 read the
trim inputs at tt as 63 and 190 (−1.5 LSB, word 19), with a largest code
error of 1 LSB, an offset after trim of −0.75 LSB and 2.03 mW, and a
signoff sim of the convert bench at slow_cold (a8eb6d5 with the layout of
edbe6a4, outside CI) read −4.5 LSB, word 25, 1 LSB, −0.25 LSB and 1.53 mW.
The table is not yet rerun at fast_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim inputs read
     - Untrimmed offset (LSB)
     - Trim word
     - Largest code error (LSB)
     - Offset after trim (LSB)
     - Power (mW)
   * - tt
     - 62, 190
     - −2.0
     - 20
     - 2
     - −0.75
     - 2.03
   * - slow_cold
     - 58, 187
     - −5.5
     - 27
     - 1
     - −0.25
     - 1.53
   * - fast_hot
     - 62, 193
     - −0.5
     - 17
     - 2
     - +1.125
     - 2.53

Every corner is within 2 LSB. At fast_hot the eight codes read 1 to 2 LSB
high from the second input up (errors −1, +1, +1, +1, +2, +2, +2, +1), so
their mean after the trim is +1.125 LSB; the 20 MHz row of 1 LSB on the
offset after trim does not apply to this mode, and the spread looks like a
gain error that the two-input trim cannot remove, which was not looked into
further. The words asked for run from 17 to 27, inside the 6 to 26 either
side of 16 that the plan aims for except at slow_cold (27), and the nominal
offsets of the corners and the two clock modes span 10 LSB.

Linearity and spectrum on the model
-----------------------------------

These figures come from the real-number model (doc/model.rst), with every
parameter taken from block runs of the extracted stage at the same corner,
trimmed by the same two inputs as the transistors. The 2048-conversion
SNDR comes from the model bench in the CI run of 7a98028, and the long records
from ``make histogram`` and ``make spectrum`` at tt, whose records are in
model/records/ and were made on the same circuits (commit 7a98028). No long record has been kept at the other corners.
In the same CI run the convert bench built the model at each corner and found
its eight test codes within 1 LSB of the transistors'.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - SNDR, 498.5 kHz sine of 0.495 V, 2048 conversions (dB)
     - 48.28
     - 45.23
     - 46.98
     - at least 46 at tt, 44 at every corner
   * - SNDR, SFDR, 499.9 kHz sine, 16,384 conversions (dB)
     - 48.34, 60.32
     - not recorded
     - not recorded
     -
   * - DNL, INL over codes 1 to 254 (LSB)
     - +0.19 / −0.22, +0.18 / −0.19
     -
     -
     -

At tt the stage itself costs little. On the parameters of the spectrum record,
the model reads 49.96 dB with an ideal stage and no noise, 49.82 dB with the
fitted banks (gains 2.003 and 2.001) and the terms for periods that sample
the other bank's residue, 48.65 dB with the estimated noise added and
48.28 dB with the tracking time constant as well. At slow_cold the input
switch's time constant while tracking runs from 0.67 ns at 0.2 V to 4.59 ns
at 0.9 V (tracking bench), so the sampling instant moves with the level of a
fast input. That alone costs about 4 dB there (45.2 dB against 49.2 dB
without it, on the model bench's slow_cold parameters at c18dd20).

.. image:: model_histogram_tt.png

DNL and INL at tt from a ramp of 16,384 conversions from 2 LSB below the span
to 2 LSB above it (``make histogram``, record in model/records/histogram_tt.txt).
No code is missing.

.. image:: model_spectrum_tt.png

Spectrum at tt of 8191 cycles in 16,384 conversions (``make spectrum``, record
in model/records/spectrum_tt.txt). Near Nyquist the harmonics fold back next
to the signal and next to DC.

.. image:: residue_stage_layout.png

The drawn residue stage (layout/residue_stage_png.py draws the picture from
the GDS). The 4 × 4 MIM array with its dummy ring sits in the middle, the
bias capacitors at the bottom.
