Real-number model
=================

model/adc_model.sv is adc_core in real numbers around the real sequencer
(rtl/adc_sequencer.sv), so the sequencer's own logic runs every frame of the
model. It reads its parameters at time 0 from a plain file of ``name value``
lines, in volts and seconds, which the model bench writes from block runs at
its corner. No parameter is kept from an earlier run.

Operation
---------

While TRACK is high, OUT follows VIN through the input switch with a time
constant that depends on the level of OUT, and the edge that ends period 10
samples it. In each amplify period the bank that amplifies settles OUT in one
step to

   r = VCM + g_bank (r_prev − VCM) − d s_bank + e_bank + t (n − n0) + noise,

where d = D_HI + D_LO − 1 is the digit latched for that bank when its period
began, g, s and e are the bank's gain, reference step and offset at OUT,
t is the trim step at OUT and n0 the zero-shift code (2). The fine phase's
overshoot is part of e, because the stage bench fits e with it.

Every amplify period but the first of a frame takes its sample from OUT while
the other bank amplifies, and the stage then behaves differently from a sample
taken from VIN. The other bank's C1 bottom plate leaves its reference for OUT
just after the sample is held, and part of that step reaches the floating top
plate. The bank's gain and offset also differ. Such a period adds

   k_bank (V_ref,prev − VCM) + h_bank (r_prev − VCM) + f_bank,

where V_ref,prev is the reference that the other bank used in the period
before (VREFP, VCM or VREFN), k is the share of it that the residue takes up,
and h and f are the changes of gain and offset. OUT is then clipped to the
stage's range (0 V to VDD).

The sub-ADC compares OUT with VTH plus its latch offset for D_HI, and with VTL
plus its offset for D_LO (VMID plus its offset when FINAL is high), on every
edge where LATCH_EN was high. Within a period the events fall as in the
converter:

.. list-table::
   :header-rows: 1

   * - time after the rising edge
     - event
   * - 0
     - OUT is settled to the edge, the sampling edge opens the input switch, and the sub-ADC decides on OUT
   * - 1 ns
     - D_HI and D_LO change
   * - 2 ns
     - the amplifying bank's digit latch loads, OUT moves to the new residue, and the input switch follows TRACK

Noise is seeded Gaussian ($dist_normal with the file's seed): once on the
sampled input, once a period at OUT for the white terms, and once a frame at
OUT for the slow terms, which repeat in all seven periods. The benches run the
model in Verilator (``make model``). It also builds and runs in Icarus
(iverilog -g2012), which the tests check, but note that the two simulators
draw different sequences from the same seed, so noisy codes are reproducible
only on one of them.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - names
     - meaning
     - from
   * - vcm
     - level that the residue is taken about
     - the corner's references
   * - gain_a, gain_b, step_a, step_b, offset_a, offset_b
     - each bank's gain, reference step and offset at OUT, zero-shift code
     - stage bench runs, fitted for each bank
   * - trim_step, trim_zero
     - residue shift per trim code at OUT (V), zero-shift code
     - stage bench runs at codes 31 and 0
   * - vrefp, vrefn
     - the references, for the other bank's previous reference
     - the corner's references
   * - cross_a, cross_b, follow_gain_a, follow_gain_b, follow_offset_a, follow_offset_b
     - k, h and f of each bank, for a sample taken from OUT after the other bank amplified
     - stage bench chains, fitted for each bank against its own line
   * - vtl, vth, vmid
     - ladder taps at the zero-shift code
     - operating point of trim_ladder
   * - offset_low, offset_high, offset_mid
     - latch offsets against those taps
     - sub_adc with OUT ramped by 3 mV a period across each tap
   * - track_level_K, track_tau_K
     - time constant of OUT against its level, 0.2 to 1.2 V
     - residue_stage tracking a 10 mV step on VIN through 500 Ω at each level, its clock resting high
   * - noise_sampler, noise_period, noise_frame, noise_seed
     - noise on the sample, on OUT each period and each frame (V rms)
     - the noise bench's estimate: the sampler term, twice the root of the white terms, twice the root of the slow terms
   * - clip_low, clip_high
     - range of OUT
     - 0 V and VDD

The stage's terms come from adcbench.stage and the noise from adcbench.noise,
so the model bench and those benches run the same decks.

Benches
-------

The model bench (``signoff sim signoff/adc.toml model --corner tt``) runs the
block decks, writes adc_model.par into its run folder, and runs the model
built by ``make model`` three times: the two trim inputs at the zero-shift
code, the eight test inputs at the word that the tester's arithmetic gives,
and a sine of 1021 cycles in 2048 conversions (498.5 kHz) with an amplitude
of 0.99 times half the span, at the same word. SNDR comes from the FFT of the
codes with nothing but DC left out. The model itself runs in seconds, and the
bench's cost is that of the block decks.

The model's agreement with the transistors comes from the convert bench. In
its nominal runs at 20 MHz it makes the same block decks at its corner after
its own production test, builds the model from them, runs the same trim and
eight inputs on it, and prints model_agreement_lsb, the largest difference
between the two sets of eight codes.

``make sequencer-tb`` builds tests/sv/tb_adc_model.sv in Verilator and runs
three models side by side: an ideal one, and two whose sub-ADC latches sit
−100 and +90 mV, or +100 and −80 mV, off their taps. Every code must equal
floor((VIN − VREFN)/LSB). The inputs lie 1 µV either side of every place where
any model's digits change (found by bisection on the testbench's own
reference), at every code centre and beyond the span, in back-to-back frames
with stray START pulses. The testbench also checks the digits that each
model's latches held against its reference, VALID and BUSY in every period,
the trim pins' direction, and frames after a reset in an amplify period and
in a tracking period. It prints ``failures = N`` and fails on a crash or a
missing line.

``make histogram`` and ``make spectrum`` run the block decks at tt, then a
ramp of 16,384 conversions for DNL and INL, or a sine of 8191 cycles in
16,384 conversions. Their records, with the parameters used, are in
model/records/ and their plots in doc/.
