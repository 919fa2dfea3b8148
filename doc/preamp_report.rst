Preamplifier results
====================

The preamplifier ``eng_preamp`` was simulated on its schematic by the sign-off run of ``.ci/run``
on a clean clone on 2026-12-22 (``signoff run signoff/eng_frontend.toml``). Each bench ran at the
seven corners of the limits file, and the ac and op benches also over 40 fixed-seed mismatch
samples at tt. The next stage is the one that ``fast`` presents (20 pF to 1.25 V) except in the
loop bench, which also runs it recording. The bias current comes from the testbenches' stand-in
beta multiplier, and every xhigh_po resistor is scaled for its body's temperature coefficients.
The layout of the preamplifier is not drawn yet, so nothing here is after extraction.

Corners
-------

G1 includes the divider of the 20 pF coupling capacitor and 1 pF at the high-pass node. The noise
is referred to the input from 300 Hz to 5 kHz, with the kit resistors' thermal noise put back.
The current is that of the tail and the CMFB tails. The distortion is at 5 mV peak and 1 kHz,
without and with a 3 mV electrode offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - G1 (dB)
     - Noise (uV squared)
     - of which load
     - Current (uA)
     - Output CM (V)
     - Tail VSD (V)
     - CMFB margin (degrees)
     - THD (%)
     - THD with offset (%)
   * - tt
     - 20.02
     - 4.77
     - 1.32
     - 5.55
     - 0.609
     - 0.433
     - 75.1
     - 0.016
     - 0.059
   * - tt_cold
     - 20.08
     - 4.57
     - 1.24
     - 4.76
     - 0.612
     - 0.356
     - 75.4
     - 0.018
     - 0.068
   * - tt_hot
     - 20.35
     - 4.77
     - 1.26
     - 6.94
     - 0.606
     - 0.517
     - 74.9
     - 0.015
     - 0.055
   * - ss_cold
     - 20.05
     - 4.59
     - 1.25
     - 4.74
     - 0.613
     - 0.346
     - 75.4
     - 0.018
     - 0.068
   * - ss_hot
     - 20.33
     - 4.79
     - 1.28
     - 6.93
     - 0.607
     - 0.507
     - 74.9
     - 0.015
     - 0.055
   * - ff_cold
     - 20.11
     - 4.55
     - 1.22
     - 4.77
     - 0.611
     - 0.367
     - 75.4
     - 0.018
     - 0.068
   * - ff_hot
     - 20.38
     - 4.74
     - 1.25
     - 6.96
     - 0.606
     - 0.528
     - 75.0
     - 0.015
     - 0.055

Every corner meets its goal: G1 within 20 dB +- 0.8 dB, noise under 12.2 uV squared with the load
under 2.0, the current under 7.6 uA, the output common mode within 0.60 V +- 30 mV, the tail VSD
over 0.25 V, the sink headroom over 0.1 V (at least 0.277 V, at ff_hot) and the CMFB margin over
45 degrees. The CMRR at the corners is over 240 dB, because without mismatch the two halves are
exact copies, so it says nothing. The loop margin is that of the recording state, which is the
smaller at every corner.

Mismatch
--------

.. list-table::
   :header-rows: 1

   * - Figure over 40 samples at tt
     - Least
     - Greatest
     - Mean
     - Sigma
   * - G1 (dB)
     - 19.64
     - 20.32
     - 20.03
     - 0.15
   * - CMRR at 1 kHz (dB)
     - 99.6
     - 128.3
     - 111.1
     - 7.9
   * - Output common mode (V)
     - 0.598
     - 0.629
     - 0.610
     - 0.008
   * - Input offset (mV)
     - -0.68
     - 0.63
     - -0.04
     - 0.31

The input offset gives a 3-sigma figure of 0.90 mV in the sign-off run, within the pair's 1 mV
budget, although it now includes the sinks' share. The output common mode comes within 1.4 mV of
the 0.63 V goal in one sample.

Hand checks
-----------

The distortion follows the tanh of a weak-inversion pair with the simulated gm/ID of 19.7 /V
(n UT = 50.8 mV). At 5 mV peak, x = 5 / 101.5 = 0.049, and HD3 = x^2 / 12 = 0.020 % against the
simulated 0.016 % at tt. With 3 mV of offset, HD2 = tanh(3 / 101.5) x / 2 = 0.073 % against the
simulated 0.059 %.

The tool's predictions were compared with the testbenches at tt by ``make test`` (tests in
``tests/preamp.test``), with the models of the kit's combined library.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Tool
     - Testbench
   * - G1
     - 20.00 dB
     - 20.02 dB
   * - tail and CMFB current
     - 5.50 uA
     - 5.55 uA
   * - tail VSD
     - 0.543 V
     - 0.433 V
   * - sink VDS
     - 0.400 V
     - 0.407 V
   * - input noise, of which load
     - 4.73, 1.25 uV squared
     - 4.77, 1.32 uV squared
   * - CMFB unity gain, lighter load
     - 22.1 kHz
     - 19.9 kHz
   * - CMFB margin, lighter load
     - 48.3 degrees
     - 75.1 degrees

The tail VSD is 0.11 V high in the tool, because the tables have the body at the source and the
pair's n-well is at ``vdd``. The tool's loop margin takes the whole gate capacitance of the sinks,
most of which their sources bootstrap, so it is low on purpose.
