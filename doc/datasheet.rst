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

.. image:: amplify_period.png

The plot shows the first amplify period of the decision bench at slow_cold
with trim code 31 (``python3 -m adcbench.plots`` on that run's folder). OUT
is preset, ramps up at about 55 V/µs, trips at VX = VTHR, and comes back down
at about 6.5 V/µs to its residue.

Pins
----

See the table in the README.

Characteristics
---------------

All figures are from the schematic. Noise figures are estimates.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Fine decision delay (ns)
     -
     - 2.79
     -
     - at most 4 at slow_cold
   * - Saturation margin of the charging devices (mV)
     -
     - 13.1
     -
     - at least 0 at slow_cold
   * - Switch on-resistance (kΩ)
     -
     - 4.03
     -
     - at most 5 at slow_cold
   * - Input-referred noise, estimate (LSB rms)
     - 0.139
     - 0.100
     - 0.222
     - at most 0.3
   * - Code error after trim, offset after trim, power
     - not measured yet
     -
     -
     - 1 LSB (2 LSB at corners), 1 LSB, 1.2 mW at tt

The largest noise term is the preamplifier's thermal noise (418 µV at tt,
695 µV at fast_hot at the input), because the preamplifier is broadband
(τ_o about 0.5 ns against a response time of about 1.9 ns), so its noise
bandwidth is close to 1/(4 τ_o).
