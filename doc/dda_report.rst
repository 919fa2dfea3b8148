DDA results
===========

The differential difference amplifier ``eng_dda`` was simulated on its schematic by the sign-off
run of ``.ci/run`` on a clean clone on 2026-12-22 (``signoff run signoff/eng_frontend.toml``).
Each bench ran at the seven corners of the limits file, and the op and ac benches also over 40
fixed-seed mismatch samples at tt. The high-pass nodes are ideal sources at 1.25 V, ``mid`` is an
ideal 0.90 V source, ``out`` carries 2 pF, and the bias input follows the stand-in beta
multiplier's predicted scale. Every xhigh_po resistor is scaled for its body's temperature
coefficients. The DDA has no layout yet, so nothing here is after extraction.

Gain and loop
-------------

G2 is taken at 1 kHz in closed loop. The loop is broken at the gate of MB1, and GBW is its
crossover over the measured feedback factor. The upper corner is the lower of the two settings'.

.. list-table::
   :header-rows: 1

   * - Corner
     - G2 at 40 dB (dB)
     - G2 at 46 dB (dB)
     - GBW at 40 dB (kHz)
     - Margin, worse setting (degrees)
     - Loop gain at 1 kHz, worse setting (dB)
     - Upper corner (kHz)
   * - tt
     - 20.02
     - 25.96
     - 354
     - 73.9
     - 29.3
     - 49.3
   * - tt_cold
     - 20.03
     - 26.00
     - 339
     - 74.8
     - 29.3
     - 46.2
   * - tt_hot
     - 19.99
     - 25.93
     - 385
     - 73.2
     - 29.4
     - 54.5
   * - ss_cold
     - 20.03
     - 25.99
     - 341
     - 75.4
     - 29.4
     - 45.7
   * - ss_hot
     - 20.00
     - 25.93
     - 387
     - 73.7
     - 29.6
     - 54.2
   * - ff_cold
     - 20.03
     - 25.99
     - 338
     - 74.1
     - 29.2
     - 46.8
   * - ff_hot
     - 19.98
     - 25.91
     - 383
     - 72.7
     - 29.0
     - 54.7

The crossover at 46 dB is 0.93 to 0.95 of that at 40 dB, and the two margins differ by 1.0
degree at most, so GBW / G2 and the margin stay alike at both settings.

Operating point, noise and distortion
-------------------------------------

The current is the cell's draw from ``vdd`` with its bias input. The headroom of a device is its
VDS less its saturation voltage. The pair's gm/ID is gm / (1 + (gm + gmb) R) over the drain
current from the operating point, the worse of the two pairs. The noise is referred to the front
end's input through G1 = 10, with the kit resistors' thermal noise put back. The distortion is
at 0.5 V peak at ``out`` and 1 kHz, the worse of the two settings. The settling time is the
slower of the two writes to ``gain``, to within 5 mV of ``mid``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current (uA)
     - Tail B headroom (V)
     - Pair headroom (V)
     - Pair gm/ID (1/V)
     - Noise (uV squared)
     - THD (%)
     - Settling (us)
   * - tt
     - 3.03
     - 0.343
     - 0.351
     - 10.7
     - 2.46
     - 0.044
     - 16.0
   * - tt_cold
     - 2.64
     - 0.307
     - 0.341
     - 11.6
     - 2.19
     - 0.043
     - 17.1
   * - tt_hot
     - 3.75
     - 0.377
     - 0.359
     - 9.4
     - 2.76
     - 0.048
     - 14.5
   * - ss_cold
     - 2.65
     - 0.291
     - 0.279
     - 11.6
     - 2.22
     - 0.043
     - 17.1
   * - ss_hot
     - 3.75
     - 0.360
     - 0.299
     - 9.4
     - 2.79
     - 0.040
     - 14.5
   * - ff_cold
     - 2.66
     - 0.323
     - 0.402
     - 11.6
     - 2.16
     - 0.042
     - 16.9
   * - ff_hot
     - 3.75
     - 0.393
     - 0.418
     - 9.4
     - 2.72
     - 0.068
     - 14.4

Every corner meets its goal: the current under 4.1 uA, each tail and the worst input device with
more than 0.1 V of headroom (the first pair's tail has 0.64 V or more), gm/ID under 12 /V, a
margin over 60 degrees, GBW over 260 kHz, a loop gain over 25 at 1 kHz, an upper corner over
26 kHz, G2 within 0.3 dB of 20 and 26.02 dB, THD under 0.5 %, noise under 3.6 uV squared and
settling within 25 us. Without mismatch ``out`` rests within 0.48 mV of ``mid``.

Mismatch
--------

Over 40 samples at tt, G2 at the 40 dB setting ran from 19.93 to 20.13 dB (mean 20.02 dB, sigma
0.039 dB), and ``out`` rested from 1.1 to 33.7 mV away from ``mid`` (mean 15.2 mV), against the
50 mV goal.

Against the tool
----------------

The ``predict_dda`` bench held every device within 2.6 % of ngspice (gm in saturation, the
conductance at zero VDS of the switches that are on), and the tool's noise of the devices was
6.6 to 10.2 % over ngspice's. The tests ``dda-gbw-against-loop`` and ``dda-g2-against-ac``
(``make test`` in the same ``.ci/run``) compare the size report with the loop and ac benches at
tt, where the tests run ngspice in its default mode.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Tool
     - Testbench
   * - GBW at 40 and 46 dB (kHz)
     - 357, 669
     - 354, 668
   * - Margin at 40 and 46 dB (degrees)
     - 79.5, 76.2
     - 74.9, 73.9
   * - G2 at 40 and 46 dB (dB)
     - 20.000, 26.021
     - 20.017, 25.962

The tool's margin is 2 to 5 degrees high. Its second pole and zero are those of the output stage
alone, and the cause of the difference was not traced further. The test ``dda-thd-fourier`` compares the distortion of both settings with ngspice's own
``fourier`` on the same record, and the two agree to four digits (0.0346 % and 0.0440 %).

Not measured here
-----------------

Power-supply rejection, the common-mode rejection of the high-pass nodes, loads on ``out`` above
the benches' 2 pF, and the crossings of the passives against the transistors. At the 46 dB
setting with the resistors and MIMs high, which no corner varies, the tool predicts a loop gain at
1 kHz of 27.3 to 29.1 dB, under 25 at some corners, as the second review of the block found in
ngspice.
