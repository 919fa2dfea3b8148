High-pass core results
======================

The high-pass core ``eng_hpcore`` is drawn by ``layout/eng_hpcore.tcl`` (user guide, Layout) in
321.18 um by 119.34 um, or 38,329 um2, against the goal of 40,000 um2. It passed DRC, LVS and
extraction with wiring capacitance in the sign-off run of ``.ci/run`` on a clean clone of commit
469772d, and every figure given after extraction comes from that run's benches on the extracted
netlist. The figures on the schematic come from ``signoff sim signoff/eng_frontend.toml BENCH
--schematic`` for the benches ``hpcore_op``, ``hpcore_ac``, ``hpcore_noise``, ``hpcore_thd`` and
``predict_hpcore``, run in a clean clone of commit d8cd4df after ``make``. The later commit leaves
the schematic and these benches as they were. Each bench ran at the seven corners of the limits
file, and the ac bench also over 40 fixed-seed mismatch samples at tt.

The inputs are ideal sources at 0.60 V, ``hpref`` is an ideal 1.25 V source, each high-pass node
carries 1 pF for the DDA's input, and the bias input follows the stand-in beta multiplier's
predicted scale. Every xhigh_po resistor is scaled for its body's temperature coefficients.
``s1`` and ``vbp`` carry only what the netlist gives them, nothing on the schematic.

Corners
-------

The corners are the -3 dB points of the differential response at each ``hpsel`` code, each cell
giving the schematic's figure and the one after extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (Hz)
     - Code 1 (Hz)
     - Code 2 (Hz)
     - Code 3 (Hz)
   * - tt
     - 39.4 / 37.5
     - 58.8 / 56.1
     - 88.1 / 83.9
     - 126.4 / 120.9
   * - tt_cold
     - 37.7 / 35.9
     - 55.5 / 53.0
     - 81.5 / 77.3
     - 115.3 / 109.4
   * - tt_hot
     - 41.4 / 39.9
     - 62.1 / 59.7
     - 93.7 / 89.5
     - 136.6 / 130.2
   * - ss_cold
     - 38.0 / 36.2
     - 55.8 / 53.1
     - 82.1 / 78.0
     - 116.0 / 110.0
   * - ss_hot
     - 41.6 / 40.0
     - 62.5 / 59.8
     - 94.3 / 90.1
     - 137.2 / 130.8
   * - ff_cold
     - 37.5 / 35.8
     - 55.2 / 52.5
     - 80.9 / 76.8
     - 114.7 / 109.2
   * - ff_hot
     - 41.1 / 39.6
     - 61.8 / 59.4
     - 93.2 / 89.1
     - 136.0 / 129.7

The divider is the passband at the high-pass nodes. The noise is the two pseudo-resistors' 4kT
gds from 300 Hz to 5 kHz, referred to the input through G1 = 10, at the highest setting. The
distortion is at 25 mV peak on each input and 1 kHz, at the highest setting, with each
pseudo-resistor following the weak-inversion law. The step error is the largest of the three
steps between settings against the ratio of their nominal corners. The gate is that of MP1 and
both pseudo-resistors at the highest setting, and the current is the cell's draw from ``vdd``
with its bias input. Both are given after extraction and lie within 0.2 % of the schematic's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Divider (dB)
     - Noise (uV squared)
     - THD (%)
     - Step error (%)
     - Gate (V)
     - Current (uA)
   * - tt
     - -0.490 / -0.477
     - 0.932 / 0.855
     - 0.128 / 0.120
     - 0.63 / 0.33
     - 0.468
     - 0.444
   * - tt_cold
     - -0.485 / -0.532
     - 0.724 / 0.655
     - 0.155 / 0.146
     - 2.04 / 2.81
     - 0.371
     - 0.354
   * - tt_hot
     - -0.424 / -0.475
     - 1.199 / 1.086
     - 0.100 / 0.094
     - 0.90 / 0.71
     - 0.578
     - 0.552
   * - ss_cold
     - -0.485 / -0.533
     - 0.727 / 0.658
     - 0.156 / 0.147
     - 2.26 / 2.28
     - 0.360
     - 0.353
   * - ss_hot
     - -0.424 / -0.504
     - 1.204 / 1.090
     - 0.101 / 0.095
     - 0.73 / 0.53
     - 0.567
     - 0.551
   * - ff_cold
     - -0.484 / -0.527
     - 0.720 / 0.655
     - 0.154 / 0.145
     - 2.25 / 2.51
     - 0.381
     - 0.355
   * - ff_hot
     - -0.424 / -0.475
     - 1.194 / 1.082
     - 0.100 / 0.094
     - 0.99 / 0.80
     - 0.588
     - 0.553

Every corner also gave, both on the schematic and after extraction:

* a smallest step from one code's corner to the next of 1.41 (ss_cold) or more,
* MP1's source within 0.09 mV of ``hpref``,
* no overshoot of ``s1`` after a 10 mV step of ``hpref`` at the highest or the lowest setting,
* ``awake`` at 1.7995 V, MSK drawing 5.4 to 7.3 nA, and MSI carrying at most 64 fA (ff_hot), which
  is 1.5e-7 % of MP1's current.

The kit's own channel noise of the pseudo-resistors reads 0.45 to 0.80 uV squared after extraction
(0.49 to 0.88 on the schematic), about 0.7 of 4kT gds. Its distortion with the kit's device reads
0.025 to 0.038 % (0.027 to 0.040 %).

Extraction
----------

After extraction every corner sits 3.6 to 5.1 % under the schematic's and the noise 8 to 10 %
under, and the divider moves by +0.01 to -0.08 dB. Most of the shift is not in silicon. Magic counts the metal 4 over
each MIM unit against the unit's metal-3 plate as well as the kit's model does, about 77 fF a
unit, although the capm plate, on the same net as that metal 4, screens it. Over 12 units that is
0.92 pF on each side, 4.6 % of Cc. The goals after extraction are therefore tightened by as much
(user guide, Sign-off). The table gives the extracted capacitance of the nets that the schematic
figures had estimated or left out, summed over every capacitor in the extracted netlist of the
rebuilt cell.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
     - On the schematic
   * - ``s1``
     - 977
     - 477 to ``vss``, most of it MP1's well, 205 to ``g``, 94 to ``n1``
     - none; the op bench had added an estimate of 1 pF
   * - ``vbp``
     - 1519
     - 522 to ``vss``, 350 to ``g``, 333 to ``ao`` (beside CM's 6.8 pF)
     - none; the op bench had added an estimate of 0.5 pF
   * - ``hpp``
     - 1107
     - 980 to ``inp``, of which about 920 is the MIM overlap, 43 to ``hpn``, 31 to ``hpref``,
       18 to ``vss``
     - the 1 pF of the DDA's input, which the fixture adds in both cases
   * - ``hpn``
     - 1064
     - 958 to ``inn``, 43 to ``hpp``, 33 to ``g``, 9 to ``hpref``
     - as for ``hpp``
   * - ``g``
     - 1079
     - 350 to ``vbp``, 205 to ``s1``, 161 to ``inn``, 157 to ``inp``, 72 to ``n1``
     - none

Beyond its own input and the 1 pF, each node carries about 0.13 pF of wiring and junction to
other nets, which accounts for the divider's extra loss. The loop on ``s1`` stays free of overshoot with the
extracted well, as it was with the 1 pF estimate.

Mismatch
--------

Over 40 samples at tt the highest setting's corner ran from 121.9 to 131.2 Hz on the schematic
(mean 126.5 Hz, sigma 2.02 Hz) and from 116.0 to 124.9 Hz after extraction (mean 120.5 Hz, sigma
2.12 Hz). The lowest setting's ran from 37.8 to 40.6 Hz and from 35.9 to 38.8 Hz. The largest step
error in any sample was 1.26 % on the schematic and 0.84 % after extraction, and the smallest step
between codes 1.43 in both.

Rest of the high-pass nodes
---------------------------

The rest bench ran at the lowest setting at ff_hot and ss_hot on the extracted netlist, whose
diffusions on ``hpp`` and ``hpn`` carry their drawn areas and perimeters.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``hpp`` less ``hpref`` (nV)
     - ``hpn`` less ``hpref`` (nV)
     - Offset at the DDA's input (nV)
   * - ff_hot
     - +0.73
     - +0.38
     - 0.36
   * - ss_hot
     - -0.23
     - +0.98
     - 1.21

Both nodes rest within 1 nV of ``hpref``, because every diffusion on them, the channel ends
of MPRP, MPRN, MFP and MFN, sits in the well on ``hpref`` at almost no bias, so its junction
carries almost no current. In the test ``hpcore-rest-leak`` a leak of 50 pA written into ``hpp``
read 8.46 mV at tt against 9.47 mV from the lowest setting's 189.5 Mohm by hand, so the bench
would show a leak that the layout added.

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
``s1`` and ``vbp`` carry 1 pF and 0.5 pF, the estimates that the op bench used before the layout. Every node starts at 0 V (``tran 1u 20m 0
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
conductance at zero VDS of the pseudo-resistors and switches), on the schematic and after
extraction alike, with the amplifier's input pair the worst, because the tables have the body at
the source. MSK's gm was within 0.1 %, MSA held ``awake`` 0.45 to 0.52 mV from ``vdd`` against
the tool's 0.36 to 0.46 mV, and MSI was off. The tool predicts the pseudo-resistors' noise on the
21 pF of Cc and the DDA's input, and the bench scales it by the square of that over each node's
capacitance in the netlist under test (22.11 pF on ``hpp`` and 22.06 pF on ``hpn`` after
extraction). The prediction was then 3.5 to 15.3 % over the simulated 4kT gds figure on the
schematic and 3.3 to 14.7 % after extraction, the most at the cold corners, because the tool
takes its own predicted corner and leaves out the node's pole in the band. In a sign-off run of
commit 10643e7, before the scaling, it read 26.9 % at tt_cold after extraction.

Distortion against the formula
------------------------------

With each pseudo-resistor following G0 UT (exp(v / UT) - 1), the difference of the two sides gives
HD3 of x^2 / 24 at x = v / UT, and the node passes the third harmonic's current in the ratio
f_hp / 3f. At tt, with 23.8 mV on each node and f_hp of 126.9 Hz, that is 0.149 %. The thd bench
gave 0.128 % in the test ``hpcore-thd-hand``.
