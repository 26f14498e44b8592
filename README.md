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
            TRACK                       coarse source (PMOS, 50 uA, up)
 VIN ──[S_in]──┐                                  │
               ├─────────────── OUT ──────────────┼────── sub_adc ── D_HI, D_LO
 VSS ─[preset]─┤   C2A, C2B bottom plates         │       (0.575 / 0.825 V, last bit 0.70 V)
               │                                  │
               │                  fine sink (NMOS, 5 uA, down)
 bank A  C1A, C2A ── TA ──[ ]──┐
 bank B  C1B, C2B ── TB ──[ ]──┴── VX ──► comparator ──► Y ──► phase latch, source and sink
 C1 bottom plates switch to OUT, VREFP, VCM or VREFN      ▲
 TA, TB switch to VCM while their bank samples            VTHR = VMID + (n − 6)·Δ, TRIM[4:0]
```

The stage is used seven times a conversion, with banks A and B taking turns
to amplify and to sample. The sequencer (rtl/adc_sequencer.sv) runs the
20-period frame and adds the overlapping digits into CODE.

## Results

Every figure below is from the schematic (no layout is drawn yet), from
`signoff sim signoff/adc.toml BENCH --corner CORNER` runs made while the
converter was first put together. The noise figures are estimates from the
periodic-filtering model applied to ngspice .noise results.

| figure | value | limit | corner | from | run |
|---|---|---|---|---|---|
| fine decision delay | 2.79 ns | at most 4 ns | slow_cold | schematic | decision |
| coarse decision delay | 1.56 ns | | slow_cold | schematic | decision |
| fine overshoot at OUT | 20.0 mV | | slow_cold | schematic | decision |
| saturation margin of the charging devices | 13.1 mV | at least 0 | slow_cold | schematic | headroom |
| switch on-resistance | 4.03 kΩ | at most 5 kΩ | slow_cold | schematic | switch_ron |
| input-referred noise (estimate) | 0.139 LSB rms | at most 0.3 | tt | schematic | noise |
| input-referred noise (estimate) | 0.100 LSB rms | at most 0.3 | slow_cold | schematic | noise |
| input-referred noise (estimate) | 0.222 LSB rms | at most 0.3 | fast_hot | schematic | noise |
| codes of the trim inputs 64.25 and 192.75 LSB, untrimmed | 59 and 189 | | tt | schematic | CI, convert (trim frames only) |
| codes of the trim inputs 64.25 and 192.75 LSB, untrimmed | 54 and 188 | | slow_cold | schematic | CI, convert (trim frames only) |
| codes of the trim inputs 64.25 and 192.75 LSB, untrimmed | 63 and 193 | | fast_hot | schematic | CI, convert (trim frames only) |
| code after an over-range frame and a reset, against the input alone | 178 against 176 | within 1 LSB | tt | schematic | CI, recovery |
| code after an over-range frame and a reset, against the input alone | 181 against 181 | within 1 LSB | fast_hot | schematic | CI, recovery |
| code error, offset after trim, power | not measured | 1 LSB, 1 LSB, 1.2 mW | tt | | convert did not finish in CI |

The whole converter converts on transistors, with the sequencer in
co-simulation. The untrimmed offsets that the trim frames give are −4.0 LSB at
tt, −7.0 LSB at slow_cold and 0.0 LSB at fast_hot, inside the trim range of
−3 to +12.5 LSB. At slow_cold the two trim inputs disagree by 5.5 LSB, which
points to a gain error that is not traced yet. One whole-converter run (two
trim frames, then eight test frames, 214 clock periods) costs about 5.5 s of
CPU a period on a free core, about 20 minutes, and the trim frames alone took
6 minutes at tt in CI, where 19 runs share 8 cores. The convert bench stops
after 15 minutes so that CI stays near half an hour, so its rows are on the
pending list with their reasons. The last `.ci/run` on a clean clone took
32 minutes, 31 of them in `signoff run`. Planned rows of the model,
the sequencer's benches and the flow are pending too, because those parts are
not built yet.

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
(iverilog, vvp), GNU make, Python 3 with numpy, scipy, matplotlib and pytest,
and `signoff`, the project's sign-off command. The SKY130 PDK must be under
PDK_ROOT. Each command below checks for its tools and stops with a message
naming the one that is missing.

| command | what it does |
|---|---|
| `make convert` | builds the co-simulation, then runs the whole converter at tt: power-up, the one-shot trim, the eight test inputs; prints the two trim codes, the trim word, the eight codes and the figures |
| `make test` | builds what the tests need and runs them (pytest); this is what CI runs before sign-off |
| `signoff run signoff/adc.toml` | every row, at every corner |
| `signoff sim signoff/adc.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs the Python packages, builds everything from source, runs
`make test`, then `signoff run` on each configuration in signoff/.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file: sampling_network, comparator, charging_sources, trim_ladder, sub_adc, and the levels residue_stage and adc_core |
| rtl/ | the sequencer |
| sim/ | the adc level with the sequencer in d_cosim |
| benches/ | ngspice decks of the rows; block benches in benches/blocks/ |
| adcbench/ | the command benches (convert, recovery, noise) and their measurements |
| signoff/ | adc.toml, the locked limits and the pending list |
| tests/ | pytest, the sequencer testbench, planted faults |
| doc/ | datasheet, design review, design notes |
