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
