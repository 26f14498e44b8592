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
