# dewtrim-cbsc-telemetry-adc

An 8-bit, 1 MS/s cyclic ADC hard macro on SKY130 for the telemetry path of a
power-management chip. A digital DC-DC controller uses it to convert an output
rail and the inductor-current sense voltage once each per 500 kHz switching
cycle. The residue stage is comparator-based switched-capacitor (CBSC): a
threshold-detection comparator watches the virtual ground while a coarse
charging current, then an opposite fine current, drives the output, so no
op-amp forces the virtual ground. A production offset trim cancels the fine
phase's overshoot.

```
            TRACK                       coarse source (PMOS, 60 uA, up)
 VIN ──[S_in]──┐                                  │
               ├─────────────── OUT ──────────────┼────── sub_adc ── D_HI, D_LO
 VSS ─[preset]─┤   C2A, C2B bottom plates         │       (0.575 / 0.825 V, last bit 0.70 V)
               │                                  │
               │                  fine sink (NMOS, 10 uA, down)
 bank A  C1A, C2A ── TA ──[ ]──┐
 bank B  C1B, C2B ── TB ──[ ]──┴── VX ──► comparator ──► Y ──► phase latch, source and sink
 C1 bottom plates switch to OUT, VREFP, VCM or VREFN      ▲
 TA, TB switch to VCM while their bank samples            VTHR = VMID + (n − 2)·Δ, TRIM[4:0]
```

The stage is used seven times a conversion, with banks A and B taking turns
to amplify and to sample. The sequencer (rtl/adc_sequencer.sv) runs the
20-period frame and adds the overlapping digits into CODE.

## Results

The residue stage is drawn (layout/residue_stage.py) and passes DRC, LVS and
extraction in signoff/residue.toml. Every figure marked "extracted" below
simulates Magic's extraction of it, reduced for simulation (parallel fingers
merged, couplings under 1 fF moved to ground unless they touch the top
plates TA and TB), inside the whole converter or
loaded by its next stage. Benches of one block alone (headroom, switch_ron,
zeroing) stay on that block's schematic, because the block is drawn only as
part of the stage. The noise figures are estimates from the periodic-filtering
model applied to ngspice .noise results. The rows marked model come from the
real-number model, whose parameters come from block runs of the extracted
stage at the same corner in the same bench.

All figures come from `.ci/run` on a clean clone of commit 7a98028 (exit 0,
69.3 minutes on 8 cores). signoff/adc.toml ended SIGNOFF OPEN, with every
binding row met except the project's own row on the input switch's tracking
spread, which stands on the pending list, and signoff/residue.toml ended
SIGNOFF PASS. The stretch row for 48 dB of SNDR reads 48.28 dB. All four
planted faults were caught: narrow_sink_cascode by the headroom row
(−11.4 mV), vth_tap_from_wrong_end by sndr_typical (20.3 dB),
code_without_reset by the reset test (672 unknown outputs) and
tight_contact_pitch by DRC. The pending list also holds the simulation cost,
the crossed-corner items and AMP's coupling into the floating top plate, none
of which is a row of signoff. The trim words of the 20 MHz runs with nominal
devices run from 7 to 15. With mismatch, fast_hot's third seed read an
untrimmed offset of +8.5 LSB, just beyond the +8 LSB that the 32 words cover,
and took word 0; it still ended within the rows (offset after trim
+0.875 LSB, largest code error 2 LSB).

| figure | value | limit | corner | from |
|---|---|---|---|---|
| largest code error, eight trimmed inputs, nominal devices | 1 LSB | at most 1 LSB | tt | extracted |
| largest code error, nominal devices | 1, 1 LSB | at most 2 LSB | slow_cold, fast_hot | extracted |
| largest code error with mismatch, seeds 1, 2, 3 | 1, 1, 1 LSB | at most 2 LSB | tt | extracted |
| largest code error with mismatch, seeds 1, 2, 3 | 1, 1, 1 LSB | at most 2 LSB | slow_cold | extracted |
| largest code error with mismatch, seeds 1, 2, 3 | 1, 1, 2 LSB | at most 2 LSB | fast_hot | extracted |
| offset after trim, nominal devices | −0.125, 0, +0.5 LSB | within ±1 LSB | tt, slow_cold, fast_hot | extracted |
| offset after trim with mismatch, seeds 1, 2, 3 | 0, −0.125, −0.125 LSB | within ±1 LSB | tt | extracted |
| offset after trim with mismatch, seeds 1, 2, 3 | −0.25, −0.25, +0.25 LSB | within ±1 LSB | slow_cold | extracted |
| offset after trim with mismatch, seeds 1, 2, 3 | 0, −0.125, +0.875 LSB | within ±1 LSB | fast_hot | extracted |
| untrimmed offset and trim word, nominal devices (zero-shift word 16) | +2.0 LSB and 12, +0.5 LSB and 15, +4.5 LSB and 7 | reported | tt, slow_cold, fast_hot | extracted |
| trim words with mismatch, seeds 1, 2, 3 | 13, 14, 9; 15, 17, 14; 7, 7, 0 | reported | tt; slow_cold; fast_hot | extracted |
| power | 0.897 mW | at most 1.2 mW | tt | extracted |
| largest code error at 40 MHz, trimmed in that mode | 1 LSB (word 19, untrimmed −1.5 LSB) | 2 LSB (stretch) | tt | extracted |
| fine decision delay, stage alone | 3.37 ns | at most 4 ns | slow_cold | extracted (residue.toml) |
| fine decision delay, in adc.toml | 3.37 ns | at most 4 ns | slow_cold | extracted |
| trim step | 0.484, 0.459, 0.491 LSB | 0.45 to 0.55 LSB | tt, slow_cold, fast_hot | extracted (convert bench's stage runs) |
| share of the other bank's previous reference in a residue (cross_coupling, the project's row) | 0.00032, 0.00029, 0.00027 | at most 0.002 | tt, slow_cold, fast_hot | extracted (convert bench's stage runs) |
| power-up settling (VTHR, bias, zeroing) | 1.19, 0.89, 0.89 µs | at most 1.5 µs | tt, slow_cold, fast_hot | extracted |
| comparator zeroing settling | 12.1, 15.4, 11.5 ns | at most 20 ns | tt, slow_cold, fast_hot | schematic |
| phase margin of the zeroing loop, broken at the threshold inverter's gate | 71.0°, 51.0°, 78.2° | at least 45° | tt, slow_cold, fast_hot | schematic |
| saturation margin of the charging devices | 2.40 mV | at least 0 | slow_cold | schematic |
| switch on-resistance | 4.03 kΩ | at most 5 kΩ | slow_cold | schematic |
| spread of S_in's tracking time constant over 0.2 to 1.2 V | 3.92 ns, pending | at most 0.5 ns | slow_cold | extracted |
| input-referred noise (estimate) | 0.165, 0.110, 0.278 LSB rms | at most 0.3 | tt, slow_cold, fast_hot | extracted and schematic |
| code after an over-range frame and a reset, against the input alone | equal | within 1 LSB | tt, fast_hot | extracted |
| SNDR of a 498.5 kHz sine, 2048 conversions | 48.28, 45.23, 46.98 dB | at least 46 at tt, 44 at every corner (48 stretch) | tt, slow_cold, fast_hot | model from extracted block runs |
| largest \|model code − transistor code\| over the eight trimmed inputs | 1, 1, 1 LSB | at most 1 LSB | tt, slow_cold, fast_hot | model and extracted (convert bench) |
| DNL, INL (ramp histogram, 16,384 conversions) | +0.19 / −0.22, +0.18 / −0.19 LSB | | tt | model, `make histogram` (record of commit 7a98028) |
| failed checks of the testbench around the model | 0 | 0 | | model |
| unknown outputs in the sequencer's reset test | 0 | 0 | | Icarus |
| routing, DRC and antenna violations of the sequencer after the OpenROAD flow | 0 | 0 | | flow |
| worst slack of the sequencer, 5 % derate | +0.14 ns, +0.15 ns | at least 0 | slow, fast (sky130_fd_sc_hd) | flow |
| CLK to the control outputs | 1.61 ns | 1.75 ns (half of the stage's measured window) | slow (sky130_fd_sc_hd) | flow |
| area of the drawn stage | 66,974 µm² | | | layout |

The DNL and INL come from the record in model/records/histogram_tt.txt, made
by `make histogram` on the circuits of this run and committed in 7a98028.

### Simulation cost

The same CI run made 5,069,859 Newton iterations in 172 ngspice runs (7.00
CPU-hours of analysis), summed by `python3 -m adcbench.cost` from ngspice's
rusage in every log, which .ci/run prints. The whole-converter run at tt
(trim frames and eight test frames, 208 periods) made 250,021 iterations on
4,429 equations. The stage bench's chains of amplify periods account for most
of the rise from the 4,680,759 of c921a3e.

| bench | ngspice runs | Newton iterations | CPU minutes |
|---|---|---|---|
| convert (13 converter runs, and the block runs for the model in the three nominal ones) | 68 | 3,799,947 | 335.9 |
| model (three corners and the planted fault's rerun at tt) | 56 | 733,514 | 39.4 |
| recovery | 4 | 197,219 | 18.1 |
| power_up | 3 | 147,533 | 19.5 |
| noise | 30 | 82,771 | 2.2 |
| zeroing | 6 | 49,309 | 0.7 |
| tracking | 1 | 23,863 | 2.7 |
| switch_ron, headroom (with its fault's rerun), decision | 4 | 35,703 | 1.7 |

The plan's budget is 3.5 million for the whole run and 200,000 for the
converter run at tt, so both are missed, and the row stays on the pending
list. The clean-clone CI run of fe8a33d made 5.3 million iterations in its four
dearest benches alone (convert, model, recovery and stage), by ngspice's
rusage in its logs. The model bench no longer repeats the
converter runs, every converter run starts on the settled converter, and the
sub-ADC's threshold deck takes half its iterations. The converter's decks
have always run at trtol = 1, because ngspice forces it wherever XSPICE
devices are, and the stage's residues need that tolerance too. No simulator
setting left takes off more than 3 %, and the time points follow the number
of stages that switch one after another after each clock edge, so the rest of
the cost lies in the clock path and the stage's switch logic (design notes,
"Simulation cost and the converter's time step" and "Time points that the
circuit sets").

![drawn residue stage](doc/residue_stage_layout.png)

The picture is drawn by layout/residue_stage_png.py from build/gds. The
MIM array is the 4 × 4 block with its dummy ring, the large plates at the
bottom are the bias capacitors.

Five crossed corners (ss and ff at 1.62 V and 125 °C, ff at 1.98 V and
−40 °C, and slow and fast transistors against the other passives) are run
outside CI by `make crossed`. Their results, and the fixes that they led to in
the coarse source and the start of the amplify period, are in the
crossed-corner notes. The coarse source's headroom at 1.62 V and 125 °C is
still short; the stage's top point now finishes there. The whole converter
read every code within 1 LSB at four of the five crossed corners and within
2 LSB at ff, 1.98 V, 125 °C, on the circuits of the CI run below (`make crossed` at
commit dc9f71b, nominal devices); at ff, 1.98 V, −40 °C the model's codes
came 2 LSB from the transistors', which is listed.

The first START must come at least 1.5 µs after VDD is up, because VTHR
charges through the trim ladder after power-up.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Until then
the rows that are not met, and every part not yet built, stand in
signoff/pending with their reason, and CI prints that list.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | analog in | 0.2 to 1.2 V, driven through 500 Ω in every bench but the switch on-resistance bench, which drives the sampling network straight from its source |
| VREFP, VREFN, VCM | analog in | 1.2 V, 0.2 V and 0.7 V references from the chip, each through 50 Ω in every bench but the noise bench's single amplify period, which drives them directly |
| IBIAS | analog in | 10 µA into the pin (25 µA in the 40 MHz mode) |
| CLK | in | 20 MHz (40 MHz in the fast mode) |
| RST_N | in | asynchronous reset, active low |
| START | in | frame start, sampled on a rising CLK edge; accepted while idle and on the edge that ends period 19, so a START every 20 periods runs frames back to back |
| TRIM[4:0] | in | static trim word |
| CODE[7:0] | out | result, valid while VALID is high |
| VALID | out | high for period 19 of a frame |
| BUSY | out | high through periods 0 to 19 |

## Set-up and use

The project needs these tools on the PATH: ngspice 45, Icarus Verilog
(iverilog, vvp), Verilator 5, GNU make, Python 3 with pip, and `signoff`, the project's
sign-off command. The SKY130 PDK must be under PDK_ROOT. Both make targets
below check for the tools and stop with a message naming the one that is
missing, and install numpy, scipy, matplotlib and pytest with pip when Python
lacks them.

| command | what it does |
|---|---|
| `make convert` | builds the co-simulation, the model and the extracted stage, then runs one nominal whole converter at tt (25 to 45 minutes, more on a busy machine): the one-shot trim and the eight test inputs on the settled converter, then the block runs, the model built from them and the same test on it; prints the two trim codes, the trim word, the eight codes, their errors, the CPU time a clock period and the model's codes. `CORNER=slow_cold` or `CORNER=fast_hot` picks another corner. It succeeds when the conversion ran; whether the rows are met is for `signoff run` to say |
| `make gds` | draws the residue stage into build/gds/residue_stage.gds (KLayout's Python, `$PYTHON_EXE`) |
| `make extracted` | extracts the drawn stage with Magic (`signoff extract layout/extract.toml`) and reduces it for simulation into build/reduced/residue_stage.spice |
| `make crossed` | the short benches and a nominal whole-converter run at the five crossed corners of corners/crossed.toml, outside CI (about 90 minutes on three cores); that configuration also holds the stage bench, which `signoff sim corners/crossed.toml stage --corner tt` runs alone |
| `make fast-clock` | the 40 MHz mode, trimmed in that mode, with nominal devices at tt, slow_cold and fast_hot, outside CI (20 to 40 minutes on three cores); prints the trim codes, the codes and their errors at each corner |
| `make output-window` | delays each of the sequencer's control outputs at slow_cold and prints how late each may arrive with the codes and fine delay unchanged, and with the residues within 0.2 mV (30 to 60 minutes on two cores) |
| `make model` | builds the real-number model around the sequencer with Verilator into build/model/adc_model_run, which the model bench runs |
| `make sequencer-tb` | builds and runs the self-checking testbench of the sequencer around the model (about a minute); prints `failures = N` and fails unless N is 0 |
| `make histogram`, `make spectrum` | block runs at tt, then a ramp histogram of 16,384 conversions or a sine of 16,384 conversions on the model, outside CI (5 to 10 minutes each); the record goes to model/records/ and the plot to doc/, also when the run fails |
| `make test` | builds what the tests need and runs them (pytest); this is what CI runs before sign-off |
| `make flow` | takes the sequencer through the stock OpenROAD flow at `$FLOW_HOME` on sky130_fd_sc_hd into build/flow (about 2.5 minutes on four threads), then checks antennas and times the routed block with the slow and the fast Liberty one at a time. `FLOW_WORK` picks another folder |
| `signoff run signoff/adc.toml` | every row, at every corner and mismatch seed |
| `signoff sim signoff/adc.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs the Python packages, builds everything from source, runs
`make test`, then `signoff run` on each configuration in signoff/, and last
prints the simulation cost of the adc.toml run (`python3 -m adcbench.cost
build/signoff/adc`) and the pending list.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file: sampling_network, comparator, charging_sources, trim_ladder, sub_adc, clock_gate, and the levels residue_stage and adc_core |
| rtl/ | the sequencer |
| flow/ | the OpenROAD flow's configuration and constraints for the sequencer, the antenna and timing scripts that run after it, and the configuration of the output-window bench |
| model/ | the real-number model of adc_core (adc_model.sv), the program that runs it for the benches, the configuration of the long records and the records themselves |
| layout/ | the klayout.db script that draws the residue stage (`make gds`), the reduction of its extraction, the configuration that extracts it, and the script of its picture |
| corners/ | the crossed corners, a configuration that CI never runs |
| sim/ | the adc level with the sequencer in d_cosim |
| benches/ | ngspice decks of the rows; block benches in benches/blocks/ |
| adcbench/ | the command benches (convert, recovery, noise, stage, model, zeroing, output_window, sequencer, flow), the model's long records and their measurements, and the cost summary that .ci/run prints |
| signoff/ | adc.toml, residue.toml for the drawn core, their locked limits (adc.limits.toml, residue.limits.toml) and the pending list |
| tests/ | pytest, the sequencer testbenches (tests/sv: around an ideal stage, the reset test, and around the model), the model testbench's parameter files and a small comparator netlist for the zeroing bench (tests/cases), planted faults |
| doc/ | datasheet, design review, design notes, the model's description, the pictures of the drawn core and of the model's records |
