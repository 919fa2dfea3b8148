High-pass core results
======================

The high-pass core ``eng_hpcore`` was simulated on its schematic, with its start-up, by
``signoff sim signoff/eng_frontend.toml BENCH --schematic`` for the benches ``hpcore_op``,
``hpcore_ac``, ``hpcore_noise``, ``hpcore_thd`` and ``predict_hpcore``. Each bench ran at the
seven corners of the limits file, and the ac bench also over 40 fixed-seed mismatch samples at tt.
The inputs are ideal sources at 0.60 V, ``hpref`` is an ideal 1.25 V source, each high-pass node
carries 1 pF for the DDA's input, and the bias input follows the stand-in beta multiplier's
predicted scale. Every xhigh_po resistor is scaled for its body's temperature coefficients. The
core has no layout yet, so nothing here is after extraction.

Corners
-------

The corners are the -3 dB points of the differential response at each ``hpsel`` code. The gate is
that of MP1 and both pseudo-resistors at the highest setting. The current is the cell's draw from
``vdd`` with its bias input, start-up included. The noise is the two pseudo-resistors' 4kT gds
from 300 Hz to 5 kHz, referred to the input through G1 = 10, at the highest setting. The
distortion is at 25 mV peak on each input and 1 kHz, at the highest setting, with each
pseudo-resistor following the weak-inversion law.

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
     - 58.8
     - 88.1
     - 126.4
     - 0.468
     - 0.444
     - 0.93
     - 0.128
   * - tt_cold
     - 37.7
     - 55.5
     - 81.5
     - 115.3
     - 0.371
     - 0.354
     - 0.72
     - 0.155
   * - tt_hot
     - 41.4
     - 62.1
     - 93.7
     - 136.6
     - 0.578
     - 0.551
     - 1.20
     - 0.100
   * - ss_cold
     - 38.0
     - 55.8
     - 82.1
     - 116.0
     - 0.360
     - 0.353
     - 0.73
     - 0.156
   * - ss_hot
     - 41.6
     - 62.5
     - 94.3
     - 137.2
     - 0.567
     - 0.550
     - 1.20
     - 0.101
   * - ff_cold
     - 37.5
     - 55.2
     - 80.9
     - 114.7
     - 0.381
     - 0.355
     - 0.72
     - 0.154
   * - ff_hot
     - 41.1
     - 61.8
     - 93.2
     - 136.0
     - 0.588
     - 0.552
     - 1.19
     - 0.100

Every corner also gave:

* a smallest step from one code's corner to the next of 1.41 (ss_cold) or more,
* a passband at the high-pass nodes of -0.42 to -0.49 dB, the Cc divider with the node,
* MP1's source within 0.09 mV of ``hpref``, and the high-pass nodes at rest within 0.1 uV of it,
* no overshoot of ``s1`` after a 10 mV step of ``hpref`` at the highest or the lowest setting,
  with 1 pF added on ``s1`` and 0.5 pF on ``vbp`` for the parasitics that the schematic lacks,
* ``awake`` at 1.7995 V, MSK drawing 5.4 to 7.3 nA, and MSI carrying at most 64 fA (ff_hot), which
  is 1.5e-7 % of MP1's current.

The kit's own channel noise of the pseudo-resistors reads 0.49 to 0.88 uV squared, about 0.7 of
4kT gds. Its distortion with the kit's device reads 0.027 to 0.040 %.

Mismatch
--------

Over 40 samples at tt, the highest setting's corner ran from 121.9 to 131.2 Hz (mean 126.5 Hz,
sigma 2.0 Hz) and the lowest from 37.8 to 40.6 Hz. The smallest step between codes in any sample
was 1.43.

Start-up
--------

The front end's start-up testbench (user guide, Start-up testbench) wakes the core with the real
bias block at every corner in sign-off. Before it existed, the start-up was run from a dead core
in a development deck that is not part of sign-off. It
instantiates the built netlist with its xhigh_po lengths scaled for the temperature as the
testbenches scale them, under the header
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` with the corner's process and
``.temp``, and with ``.option gmin=1e-15``. ``vdd`` ramps from 0 V
to 1.8 V in 10 us or in 1 ms. ``hpref`` is 1.25/1.8 of ``vdd``, the inputs are 0.60/1.8 of it, and
the bias input takes 10 nA times the corner's bias scale times ``vdd`` / 1.8 from ``vdd``. Both
``hpsel`` inputs are tied to ``vdd`` (the highest setting), each high-pass node carries 1 pF, and
``s1`` and ``vbp`` carry the op bench's 1 pF and 0.5 pF. Every node starts at 0 V (``tran 1u 20m 0
5u uic``). The table gives MP1's current and ``s1`` less ``hpref`` at 20 ms, and the time from the
start of the ramp after which MP1's current stays within 1 % of its value at 20 ms.

.. list-table::
   :header-rows: 1

   * - Corner
     - MP1 (nA)
     - s1 - hpref (mV)
     - Within 1 %, 10 us ramp (ms)
     - Within 1 %, 1 ms ramp (ms)
     - Without start-up, MP1 (pA)
     - Without start-up, s1 - hpref (mV)
   * - tt
     - 34.53
     - 0.005
     - 0.46
     - 1.16
     - 0.00003, 0.00005
     - 443, 517
   * - tt_cold
     - 27.74
     - 0.063
     - 0.80
     - 1.29
     - under 0.001
     - 539, 598
   * - tt_hot
     - 42.45
     - -0.015
     - 0.42
     - 1.00
     - 0.81, 1.15
     - 231, 323
   * - ss_cold
     - 27.71
     - 0.045
     - 0.72
     - 1.43
     - under 0.001
     - 547, 605
   * - ss_hot
     - 42.44
     - -0.033
     - 0.32
     - 1.00
     - 0.25, 0.36
     - 267, 359
   * - ff_cold
     - 27.76
     - 0.085
     - 0.63
     - 1.27
     - under 0.001
     - 530, 590
   * - ff_hot
     - 42.47
     - 0.003
     - 0.32
     - 1.00
     - 3.8, 5.4
     - 181, 273

The last two columns come from the same deck with MSA, MSK and MSI taken out of the netlist, for
the 10 us and the 1 ms ramp. That core stays dead at every corner, with ``ao`` at ``vdd``, as the
review of the built core found, so the deck tells a dead core from a live one. With the start-up,
the settled current is within 0.1 % of the op bench's at every corner, and MSI carries under
0.1 pA at 20 ms. At tt with the 10 us ramp the draw from ``vdd``, bias input included, peaks at
0.68 uA and MSI's current at 0.17 uA while the loop wakes. At the lowest setting the same deck
settles MP1 at 9.10 to 12.93 nA, within 1 % after 0.35 to 0.86 ms for the 10 us ramp and after
1.04 to 1.30 ms for the 1 ms ramp.

No other state was found. Started with ``vdd`` already at 1.8 V from five sets of node voltages
(the dead state with ``awake`` at 0.9 V or at ``vdd``, every node at 0 V but ``n1`` at 1.0 V,
``ao`` at 0.9 V with MN1 off, and every internal node but ``n1`` at ``vdd``), the deck settled at
tt, ss_cold and ff_hot on the same MP1 current within 0.54 ms. With the gate of MSI cut from
``awake`` and swept from 0 V to 1.8 V and back in a dc analysis at every corner and at the lowest
and highest setting, ``awake`` stayed between 1.7983 V and 1.8000 V, so the loop through MSI
closes only where MSI is off.

Against the tool
----------------

The tool's R_PR was checked once against the ac bench at tt in the test ``hpcore-hand-rpr``
(``make test`` after the start-up was added). The highest setting's corner of 126.9 Hz on the
node's 21.08 pF, which the passband gives, makes a pseudo-resistor of 59.48 Mohm. The tool codes
58.30 Mohm with n = 2.132, 2.0 % under it. Equation 4.34 as the thesis prints it, without 1/n, gives
124.3 Mohm, 109 % over it, and fails the 15 % bound of the test. Note that the tests run ngspice
in its default mode and sign-off in its hspice mode, which moves the corner by under 0.5 Hz.

The ``predict_hpcore`` bench held every device within 8.2 % of ngspice (gm in saturation, the
conductance at zero VDS of the pseudo-resistors and switches), with the amplifier's input pair the
worst, because the tables have the body at the source. MSK's gm was within 0.1 %, MSA held
``awake`` 0.45 to 0.52 mV from ``vdd`` against the tool's 0.36 to 0.46 mV, and MSI was off. The
tool's pseudo-resistor noise was 3.5 to 15.2 % over the simulated 4kT gds figure, because the tool
takes its own predicted corner and leaves out the node's pole in the band.

Distortion against the formula
------------------------------

With each pseudo-resistor following G0 UT (exp(v / UT) - 1), the difference of the two sides gives
HD3 of x^2 / 24 at x = v / UT, and the node passes the third harmonic's current in the ratio
f_hp / 3f. At tt, with 23.8 mV on each node and f_hp of 126.9 Hz, that is 0.149 %. The thd bench
gave 0.128 % in the test ``hpcore-thd-hand``.
