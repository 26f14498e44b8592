Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, worked concrete cases by hand and with small
behavioural models, and reported each fault with the case that shows it. A
second reading of the plan added cases 11 to 15. Nothing in either review was
simulated on transistors. Case 16 was found later by a block bench and changed
the plan's levels. Cases 17 to 22 come from a review of the first whole
converter, made by a reviewer with no part in the design, who read the
netlists and the logs of a clean-clone CI run and reran the decision bench at
the three corners. The table keeps each finding with the fix that went into
the design, or the reason it is still open, and the bench or test that covers
it. Cases 23 to 30 come from a review of the converter with its residue stage
drawn and extracted (commit fe8a33d), by three reviewers with no part in the
design. They read the landed files and the logs of a clean-clone CI run,
rebuilt the layout and its extraction, and reran single benches at slow_cold
and at ss, 1.62 V, 125 °C. Cases 31 to 33 come from an earlier review of the
comparator's zeroing and the other changes that closed case 17, made the same
way by a reviewer with no part in them, who reran the zeroing and decision
benches and small decks of its own at both clock rates. Case 34 came from a
.noise of the comparator in its zeroing state, set against the noise model's
zeroing term.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sub-ADC thresholds at VCM ± Vref/2 leave no redundancy. The trim input
       near code 64 lands 2 mV above a threshold, a 30 mV overshoot pushes the
       next residue off the range, and every point reads 3 to 5 LSB low.
     - serious
     - Thresholds at VCM ± Vref/4 (0.575 and 0.825 V), with 0.70 V for the
       last bit.
     - convert at every corner with mismatch
   * - 2
     - The old bank's C1 follows the new digit while it is still on VX, so
       charge leaks into the other bank (code 181 reads 179).
     - serious
     - The amplifying bank leaves VX in the break window right after the
       sampling instant. Each bank has its own digit latch, loaded at the end
       of the break window, after the sub-ADC has resolved.
     - convert; decision waveforms at the edge
   * - 3
     - Stale charge on VX after power-up or a reset shifts the first code by
       about 7 LSB, so the trim word is wrong.
     - serious
     - TA and TB sit on VTOP, and VX on VTHR, whenever the stage is idle, in
       reset or tracking, so every frame starts from the same charge.
     - convert (starts from power-up); recovery row
   * - 4
     - With device and wiring capacitance the coarse ramp misses the clock's
       falling edge at slow_cold and the sink never runs.
     - serious
     - C_E budgeted at 0.72 pF, I1 raised to 50 µA, and the fine phase starts
       at the coarse trip through a phase latch.
     - decision and convert at slow_cold
   * - 5
     - Standard-Vt transmission gates are nearly off in mid-range at slow_cold
       (170 kΩ to 1 MΩ).
     - serious
     - Low-Vt gates sized for 5 kΩ at slow_cold.
     - switch_on_resistance row at slow_cold
   * - 6
     - A comparator with its input at 0.70 V has no tail headroom at slow_cold,
       and a longer pair is too slow.
     - serious
     - The plan moved VX to about 1.0 V. After case 16, VX sits at VCM again
       and the input pair is low-Vt PMOS, whose tail keeps its headroom there.
     - fine_delay row at slow_cold
   * - 7
     - At 40 MHz the coarse window is too short and the upper codes read 19 to
       62 LSB low.
     - moderate
     - IBIAS rises to 25 µA in the fast mode and the converter is trimmed in
       that mode.
     - fast_mode_codes stretch row
   * - 8
     - The headroom sweep stopped at 1.32 V, below the real peak of OUT after
       trim.
     - moderate
     - Sweep from 0.16 to 1.40 V; the decision bench runs at trim code 31.
     - headroom row at slow_cold
   * - 9
     - The noise sum scaled every term by √(4/3), though slow terms repeat in
       every period.
     - moderate
     - White terms take √(4/3) and slow terms (flicker below the frame rate,
       ladder noise) take 2.
     - noise bench; noise model tests
   * - 10
     - Forty whole-converter runs fill the CI time.
     - moderate
     - Three mismatch seeds a corner in CI; longer sweeps are make targets.
     - CI wall time in the README
   * - 11
     - A sub-ADC decision that resolves after the digit latch has loaded gives
       the residue one digit and the code another (code 224 for 160).
     - serious
     - The sequencer reads each bank's own digit latch, the one that drove
       C1, at the end of that amplify period.
     - sequencer test with the bank latches; convert
   * - 12
     - The sequencer's output delay is neither constrained nor simulated; a
       late BANK would wreck the sample on silicon.
     - serious
     - The sampling network takes TRACK, AMP and BANK only at the end of its
       break window, so they may arrive up to 1 ns after the edge. The flow
       constraint of 1 ns on every control output is still to be written.
     - pending with the flow
   * - 13
     - Back-to-back START is undefined, so 1 MS/s can be missed with every row
       met.
     - serious
     - START is accepted on the edge that ends period 19 and period 0 follows
       at once.
     - sequencer test; convert runs with START every 20 periods
   * - 14
     - Switch wells tied to the signal side forward-bias when the switch is off.
     - serious
     - PMOS wells on VDD and NMOS bodies on VSS; sized for 5 kΩ on that basis.
     - switch_on_resistance row; convert
   * - 15
     - Test inputs at code centres let an offset of up to 1.5 LSB pass the
       1 LSB row.
     - moderate
     - The eight inputs sit 1/16, 3/16 ... 15/16 LSB above their code edges, so
       the mean error resolves 1/8 LSB. The trim inputs sit 1/4 and 3/4 LSB
       above theirs.
     - conversion tests; convert
   * - 16
     - The sampling bank pushes up to 0.5 pC into VTOP every period, and a
       ladder tap moved by up to 30 mV at the sampling instants, following the
       data.
     - serious
     - The top plates sample on VCM, and the fine trim section sits around the
       middle tap. The comparator pair is low-Vt PMOS at 0.70 V.
     - sampling network block bench; convert
   * - 17
     - The comparator's random offset moves the untrimmed offset by about
       −8.5 to +9.5 LSB from seed to seed, so the trim word clips and codes
       miss by up to 8 LSB.
     - serious
     - The comparator zeroes its offset while the stage is idle or tracking:
       VX sits on VTHR and the threshold inverter is a diode, so a 100 fF
       capacitor ahead of it stores the preamplifier's balanced output
       against the inverter's threshold. XTN runs at N2's current density.
     - codes_corners and offset_after_trim with three seeds a corner; zeroing
       row; stage bench with seeds
   * - 18
     - The first conversion after power-up reads low (1 LSB at tt, 5 LSB at
       slow_cold), because VTHR charges through the ladder for about 2 µs,
       and VCN_LO is pumped by each frame.
     - serious
     - The first START waits 1.5 µs after VDD in every bench and in the
       datasheet. VCN_LO sits on a low-Vt diode with its own 2.5 µA.
     - power_up row (settling of VTHR, VCN, VCN_LO and the comparator's
       stored level); convert and recovery from power-up
   * - 19
     - One trim code moved the offset by 0.55 to 0.6 LSB, not 0.5, because VX
       carries more capacitance than budgeted.
     - serious
     - The fine string is sized from the gain measured by the stage bench on
       the extracted stage (58 units, 0.809 mV a code at VX), and the
       zero-shift code, 2, puts the nominal untrimmed offsets of about −7 to
       −11 LSB near the middle of the range.
     - trim_step row on the stage bench at every corner; convert
   * - 20
     - A met power row stood on the pending list, so a machine that finished
       the run failed CI.
     - serious
     - The power row left the list. The convert and recovery time-outs are
       twice a run's length.
     - CI on a clean clone
   * - 21
     - A whole-converter run costs 3.3 s of CPU a clock period, too slow for
       the corners and the extracted core to come.
     - moderate
     - Open (pending). The trimmed points and the recovery bench's reference
       conversion start on a settled converter, so only the trim frames pay
       for the 1.5 µs power-up, and the extracted stage is simulated with its
       parallel fingers merged and its small couplings grounded. The drawn
       stage still costs about twice the schematic. `make convert` prints the
       cost from ngspice's own report.
     - make convert; CI wall time in the README
   * - 22
     - The headroom bench reads device internals, which an extracted netlist
       renames.
     - moderate
     - The headroom bench stays on the schematic of charging_sources, which
       remains a listed cell beside the drawn residue stage. V_DS and V_DSAT
       of each device are what it judges.
     - headroom at slow_cold
   * - 23
     - The trim range runs out. Word 31 is 29 codes above the zero-shift code
       and covers only 13.6 LSB at slow_cold (0.469 LSB a code), so a seed
       that adds −2.5 LSB there clips, and the 40 MHz mode clips with nominal
       devices (−15.5 LSB untrimmed). A long correction also carries the
       step's error, 23 codes × 0.031 LSB at slow_cold.
     - serious
     - Partly fixed. The ladder carries a fixed shift, with tap 16 at 17 fine
       units above VMID (design notes, "Centred trim stopped the top residue
       at slow_cold"), so every correction starts from word 16. The nominal
       offsets over the corners and both clock modes still span about
       10 LSB, as much as words 6 to 26 cover, so the 40 MHz mode at
       slow_cold asks for word 27; the words of each run are in the README
       and the datasheet.
     - convert at every corner with seeds; fast_mode_codes at tt; make
       fast-clock
   * - 24
     - At ss, 1.62 V, 125 °C the stage's top point (0.70 V in, digit −1,
       residue 1.20 V) still moves 7.1 mV at the end of its period. OUT
       starts its coarse ramp 5.2 ns later than at slow_cold, because the
       source turns on later and C1's reference switching does not kick OUT
       up there, so the sink stops only 3.35 ns before the edge.
     - serious
     - Fixed in the stage (design notes, "First amplify period started late
       at ss, 1.62 V, 125 °C"). The latches settle before tap_e, the preset
       starts at tap_e, and PRESET ends at its own tap so that the source is
       steered before the preset device lets go. At that corner the top
       point's sink now stops 6.2 ns before the edge at trim code 16, and
       the stage bench finishes every point.
     - stage and convert at the crossed corners (make crossed)
   * - 25
     - The input switch's tracking time constant runs from 0.66 ns at 0.2 V to
       4.7 ns at 0.9 V at slow_cold. The test sine then lags by 6 to 7 mV at
       its peaks, and the model's SNDR there is 44.55 dB against 44.
     - serious
     - Open. A tracking bench and a project row (spread at most 0.5 ns at
       slow_cold) are in place, and the row is pending at 3.90 ns. A wider
       gate met it (0.34 ns), but in three attempts the stage around it
       missed the stage bench, twice at slow_cold as the layout script drew
       it and once at ss, 1.62 V, 125 °C after the period's start was moved
       earlier, because the gate adds about 0.1 pF to OUT. The switch waits
       for the stage drawn by hand, with less wiring on OUT (design notes).
     - tracking bench at slow_cold (tracking_spread); model bench at every
       corner (sndr_db)
   * - 26
     - The drawn banks are wired differently (OUT to TA 11.04 fF, OUT to TB
       13.72 fF), so bank A's gain reads 1.986 and bank B's 1.980 at tt with
       their offsets 5.5 mV apart. VX runs beside OUT and under 13 trunks with
       no shield, and the layout script is a placer and router of its own.
     - serious
     - Open. The stage is redrawn by hand with mirrored banks and a shielded
       VX. Each bank's plates are now wired on their own side (OUT to TA
       10.67 fF, to TB 11.39 fF).
     - stage bench (gain and offset of each bank); residue.toml DRC and LVS
   * - 27
     - The reduced extraction grounds every coupling under 1 fF, which drops
       4.12 fF between VX and the switch gates and 0.89 fF between TB and bank
       A's C1 bottom plate while keeping its mirror.
     - serious
     - Open, with the redrawn stage. The reduction now keeps every coupling on
       TA and TB; those on the other charge-setting nets follow.
     - stage and convert on the new netlist; a test of the reduction
   * - 28
     - The zeroing loop is a feedback amplifier, and only its large-signal
       settling was shown.
     - moderate
     - The zeroing bench breaks the loop at GT in an AC run and prints the
       phase margin, which the zeroing_stability row holds to 45° at every
       corner.
     - zeroing at every corner
   * - 29
     - Some results had no record. The README credited a second circuit fault
       that did not exist, flow.py and sequencer.py had no tests, the
       datasheet's long-record figures at slow_cold and fast_hot came from no
       committed record, two block decks included a header from a machine
       path, and the recovery row claimed coverage by the convert rows.
     - moderate
     - Each figure now names its run, both scripts have tests, the
       datasheet's long-record rows keep only the committed tt records, the
       decks include the kit's models through PDK_ROOT, and the recovery
       row's reason says what it runs.
     - README and datasheet against the CI log; pytest
   * - 30
     - The sequencer's 1 ns output budget was a guess, and the flow missed it
       by 0.61 ns at the slow corner.
     - moderate
     - The latest arrival of each control output that leaves the trips,
       decisions, digits and fine delays unchanged is measured at slow_cold.
       It is 3.5 ns, set by AMP, and the output constraint is half of it.
       AMP arriving later than 0.75 ns adds up to 0.69 mV to the first
       residue, which the trim takes up. That coupling is listed until the
       stage is redrawn.
     - make output-window; flow_slack_slow
   * - 31
     - With the source off, P3 holds PX at 0.75 to 1.1 V and the cascode P2
       conducts backwards once OUT is above about VCP + |Vtp|: 85 nA at
       1.2 V and 2.6 µA at 1.4 V at fast_hot. A held residue near 1.24 V
       sags by about 5 mV over 25 ns at fast_hot, against 1.5 mV at
       mid-range. N2 leaks 28 to 38 nA more since VCN_LO sits closer to VCN.
     - moderate
     - P3 is now a twin of P2 with its drain on VSS, and the source is
       steered by their gates (VCP for the running one, VDD for the idle
       one), so PX never moves and P2 is off however high OUT goes. VCP's
       capacitor grew to 3.2 pF for the gate charge of every swap.
     - decision at the crossed corners (fine overshoot 15 and 25 mV at
       1.62 V, 125 °C, against 66 to 188 mV before); stage bench; convert at
       fast_hot
   * - 32
     - AMP arrives before PRESET in the first amplify period of a frame, so
       the coarse source ran from OUT's sampled level while the sub-ADC was
       still deciding the first digit (OUT rose by 0.18 V within 2 ns at
       slow_cold, 40 MHz).
     - minor
     - A latch set by PRESET and cleared while AMP is low now gates the
       charging sources' enable.
     - decision bench (first amplify period after tracking); convert
   * - 33
     - The zeroing row runs at 20 MHz only. At 40 MHz the zeroing window is
       8 ns at slow_cold, shorter than the 16.9 ns the bench needs from VX
       held 0.1 V low.
     - minor
     - No change. The loop runs at 2.5 times the current in the fast mode and
       gets eleven windows before every sampling edge, and the 40 MHz mode is
       a stretch row.
     - fast_mode_codes (stretch row)
   * - 34
     - The noise model counted only kT/C on CC; CC holds the preamplifier's
       wideband noise (1.46 mV at fast_hot), so the estimate read 0.36 LSB.
     - serious
     - Zeroing term from .noise across CC; input pair 48/0.4.
     - noise bench at every corner
   * - 35
     - Later periods took part of the other bank's C1 bottom-plate step and
       the sub-ADC's kick, which the model lacked.
     - serious
     - Stage bench chains and model terms; plates wired per bank; later strobe.
     - model and convert, every corner
