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

Every figure below is from the schematic, because the core is not drawn yet,
and comes from `.ci/run` on a clean clone of commit 153fa73 (27 minutes on
8 cores, verdict SIGNOFF OPEN), except the slow_cold wall time, which is from
the same convert bench run alone on a free core. The noise figures are
estimates from the periodic-filtering model applied to ngspice .noise results.

| figure | value | limit | corner | from | run |
|---|---|---|---|---|---|
| largest code error, eight trimmed inputs, nominal devices | 1 LSB | at most 1 LSB | tt | schematic | CI, convert |
| largest code error, eight trimmed inputs, nominal devices | 1 LSB | at most 2 LSB | slow_cold | schematic | CI, convert |
| largest code error, eight trimmed inputs, nominal devices | 1 LSB | at most 2 LSB | fast_hot | schematic | CI, convert |
| largest code error with mismatch, seeds 1, 2, 3 | 3, 2, 1 LSB | at most 2 LSB | tt | schematic | CI, convert |
| largest code error with mismatch, seeds 1, 2, 3 | 1, 3, 1 LSB | at most 2 LSB | slow_cold | schematic | CI, convert |
| largest code error with mismatch, seeds 1, 2, 3 | 8, 1, 1 LSB | at most 2 LSB | fast_hot | schematic | CI, convert |
| offset after trim, nominal devices | −0.25 LSB | within ±1 LSB | every corner | schematic | CI, convert |
| offset after trim with mismatch, seeds 1, 2, 3 | +2.5, −1.5, −0.125 LSB | within ±1 LSB | tt | schematic | CI, convert |
| offset after trim with mismatch, seeds 1, 2, 3 | +0.75, −1.875, −0.25 LSB | within ±1 LSB | slow_cold | schematic | CI, convert |
| offset after trim with mismatch, seeds 1, 2, 3 | +6.625, −0.25, 0 LSB | within ±1 LSB | fast_hot | schematic | CI, convert |
| untrimmed offset and trim word, nominal devices | −3.5 LSB and 15, −4.5 LSB and 17, +0.5 LSB and 7 | reported | tt, slow_cold, fast_hot | schematic | CI, convert |
| power | 0.546 mW | at most 1.2 mW | tt | schematic | CI, convert |
| largest code error at 40 MHz, trimmed in that mode | 1 LSB | 2 LSB (stretch) | tt | schematic | CI, convert |
| trim step | 0.503, 0.467, 0.518 LSB | 0.45 to 0.55 LSB | tt, slow_cold, fast_hot | schematic | CI, trim_step |
| fine decision delay | 2.93 ns | at most 4 ns | slow_cold | schematic | CI, decision |
| saturation margin of the charging devices | 13.1 mV | at least 0 | slow_cold | schematic | CI, headroom |
| switch on-resistance | 4.03 kΩ | at most 5 kΩ | slow_cold | schematic | CI, switch_ron |
| input-referred noise (estimate) | 0.139, 0.100, 0.222 LSB rms | at most 0.3 | tt, slow_cold, fast_hot | schematic | CI, noise |
| code after an over-range frame and a reset, against the input alone | 178 against 177 | within 1 LSB | tt | schematic | CI, recovery |
| code after an over-range frame and a reset, against the input alone | 181 against 181 | within 1 LSB | fast_hot | schematic | CI, recovery |
| wall time of one whole-converter run | 708 s | | slow_cold | schematic | convert bench alone on a free core |

The whole converter converts on transistors with the sequencer in
co-simulation, and with nominal devices it meets the code and offset rows at
every corner. With mismatch it does not. The comparator's random offset moves
the untrimmed offset by about −8.5 to +9.5 LSB from seed to seed, which is
beyond the 16 LSB that the trim covers, so the trim word clips at 0 or 31 in
4 of 9 runs. Those rows stay on the pending list until the comparator's offset
is brought down.

The first START must come at least 1.5 µs after VDD is up, because VTHR
charges through the trim ladder after power-up (see doc/design_notes.rst).
A whole-converter run (power-up, two trim frames, then eight test frames,
262 clock periods at 20 MHz) costs 2.5 s of CPU a clock period by ngspice's
own report when it has a core to itself, and 3.2 to 3.5 s in CI where it
shares the machine, so a run takes 11 to 15 minutes against the bench's
30-minute time-out. `make convert` prints the cost of its run.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Until then
the rows that are not met, and every part not yet built, stand in
signoff/pending with their reason, and CI prints that list.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | analog in | 0.2 to 1.2 V |
| VREFP, VREFN, VCM | analog in | 1.2 V, 0.2 V and 0.7 V references from the chip |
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
(iverilog, vvp), GNU make, Python 3 with pip, and `signoff`, the project's
sign-off command. The SKY130 PDK must be under PDK_ROOT. Both make targets
below check for the tools and stop with a message naming the one that is
missing, and install numpy, scipy, matplotlib and pytest with pip when Python
lacks them.

| command | what it does |
|---|---|
| `make convert` | builds the co-simulation and the extracted stage, then runs one nominal whole converter at tt (10 to 20 minutes, more on a busy machine): power-up, the one-shot trim, the eight test inputs; prints the two trim codes, the trim word, the eight codes, their errors and the CPU time a clock period. `CORNER=slow_cold` or `CORNER=fast_hot` picks another corner. It succeeds when the conversion ran; whether the rows are met is for `signoff run` to say |
| `make gds` | draws the residue stage into build/gds/residue_stage.gds (KLayout's Python, `$PYTHON_EXE`) |
| `make extracted` | extracts the drawn stage with Magic (`signoff extract layout/extract.toml`) and reduces it for simulation into build/reduced/residue_stage.spice |
| `make crossed` | the short benches at the five crossed corners of corners/crossed.toml, outside CI (about 15 minutes) |
| `make test` | builds what the tests need and runs them (pytest); this is what CI runs before sign-off |
| `signoff run signoff/adc.toml` | every row, at every corner and mismatch seed |
| `signoff sim signoff/adc.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs the Python packages, builds everything from source, runs
`make test`, then `signoff run` on each configuration in signoff/.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file: sampling_network, comparator, charging_sources, trim_ladder, sub_adc, and the levels residue_stage and adc_core |
| rtl/ | the sequencer |
| layout/ | the klayout.db script that draws the residue stage (`make gds`), the reduction of its extraction, the configuration that extracts it, and the script of its picture |
| corners/ | the crossed corners, a configuration that CI never runs |
| sim/ | the adc level with the sequencer in d_cosim |
| benches/ | ngspice decks of the rows; block benches in benches/blocks/ |
| adcbench/ | the command benches (convert, recovery, noise, stage) and their measurements |
| signoff/ | adc.toml, residue.toml for the drawn core, their locked limits (adc.limits.toml, residue.limits.toml) and the pending list |
| tests/ | pytest, the sequencer testbench, planted faults |
| doc/ | datasheet, design review, design notes, the picture of the drawn core |
