High-pass core results
======================

The high-pass core ``eng_hpcore`` was simulated on its schematic by the sign-off run of
``.ci/run`` on a clean clone on 2026-12-22 (``signoff run signoff/eng_frontend.toml``). Each bench
ran at the seven corners of the limits file, and the ac bench also over 40 fixed-seed mismatch
samples at tt. The inputs are ideal sources at 0.60 V, ``hpref`` is an ideal 1.25 V source, each
high-pass node carries 1 pF for the DDA's input, and the bias input follows the stand-in beta
multiplier's predicted scale. Every xhigh_po resistor is scaled for its body's temperature
coefficients. The core has no layout yet, so nothing here is after extraction.

Corners
-------

The corners are the -3 dB points of the differential response at each ``hpsel`` code. The gate is
that of MP1 and both pseudo-resistors at the highest setting. The current is the cell's draw from
``vdd`` with its bias input. The noise is the two pseudo-resistors' 4kT gds from 300 Hz to 5 kHz,
referred to the input through G1 = 10, at the highest setting. The distortion is at 25 mV peak on
each input and 1 kHz, at the highest setting, with each pseudo-resistor following the
weak-inversion law.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (Hz)
     - Code 1 (Hz)
     - Code 2 (Hz)
     - Code 3 (Hz)
     - Gate (V)
     - Current (uA)
     - Noise (uV squared)
     - THD (%)
   * - tt
     - 39.4
     - 59.0
     - 88.4
     - 126.4
     - 0.468
     - 0.438
     - 0.93
     - 0.128
   * - tt_cold
     - 37.7
     - 55.5
     - 81.5
     - 115.3
     - 0.371
     - 0.349
     - 0.72
     - 0.155
   * - tt_hot
     - 41.4
     - 62.1
     - 93.7
     - 136.6
     - 0.578
     - 0.544
     - 1.20
     - 0.100
   * - ss_cold
     - 38.0
     - 55.8
     - 82.1
     - 116.0
     - 0.360
     - 0.347
     - 0.73
     - 0.156
   * - ss_hot
     - 41.6
     - 62.5
     - 94.3
     - 137.2
     - 0.567
     - 0.542
     - 1.20
     - 0.101
   * - ff_cold
     - 37.5
     - 55.2
     - 81.0
     - 114.7
     - 0.381
     - 0.350
     - 0.72
     - 0.154
   * - ff_hot
     - 41.1
     - 61.8
     - 93.2
     - 136.0
     - 0.588
     - 0.545
     - 1.19
     - 0.100

Every corner also gave:

* a smallest step from one code's corner to the next of 1.41 (ss_cold) or more,
* a passband at the high-pass nodes of -0.42 to -0.49 dB, the Cc divider with the node,
* MP1's source within 0.09 mV of ``hpref``, and the high-pass nodes at rest within 0.1 uV of it,
* no overshoot of ``s1`` after a 10 mV step of ``hpref`` at the highest or the lowest setting,
  with 1 pF added on ``s1`` and 0.5 pF on ``vbp`` for the parasitics that the schematic lacks.

The kit's own channel noise of the pseudo-resistors reads 0.49 to 0.88 uV squared, about 0.7 of
4kT gds. Its distortion with the kit's device reads 0.027 to 0.040 %.

Mismatch
--------

Over 40 samples at tt, the highest setting's corner ran from 123.0 to 130.6 Hz (mean 126.7 Hz,
sigma 1.9 Hz) and the lowest from 38.0 to 40.7 Hz. The smallest step between codes in any sample
was 1.42.

Against the tool
----------------

The tool's R_PR was checked once against the ac bench at tt in the test ``hpcore-hand-rpr``
(``make test`` in the same ``.ci/run``). The highest setting's corner of 126.9 Hz on the node's
21.08 pF, which the passband gives, makes a pseudo-resistor of 59.48 Mohm. The tool codes 58.30
Mohm with n = 2.132, 2.0 % under it. Equation 4.34 as the thesis prints it, without 1/n, gives
124.3 Mohm, 109 % over it, and fails the 15 % bound of the test. Note that the tests run ngspice
in its default mode and sign-off in its hspice mode, which moves the corner by under 0.5 Hz.

The ``predict_hpcore`` bench held every device within 8.2 % of ngspice (gm in saturation, the
conductance at zero VDS of the pseudo-resistors and switches), with the amplifier's input pair the
worst, because the tables have the body at the source. The tool's pseudo-resistor noise was 3.5
to 15.2 % over the simulated 4kT gds figure, because the tool takes its own predicted corner and
leaves out the node's pole in the band.

Distortion against the formula
------------------------------

With each pseudo-resistor following G0 UT (exp(v / UT) - 1), the difference of the two sides gives
HD3 of x^2 / 24 at x = v / UT, and the node passes the third harmonic's current in the ratio
f_hp / 3f. At tt, with 23.8 mV on each node and f_hp of 126.9 Hz, that is 0.149 %. The thd bench
gave 0.128 % in the test ``hpcore-thd-hand``.
