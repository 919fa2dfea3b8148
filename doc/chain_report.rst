Signal chain results
====================

The recording front end is a chain of three cells: the preamplifier ``eng_preamp`` (G1 = 10),
the high-pass core ``eng_hpcore`` with its four cut-off settings, and the DDA ``eng_dda`` with
its 40 dB and 46 dB gain settings. The testbench ``benches/chain.tcl`` joins the three schematic
netlists as the front end connects them, so the preamplifier outputs drive the coupling capacitors
of the core and the high-pass nodes drive the DDA inputs. The chain is non-inverting from ``inp``
to ``out``.

The figures below were made by ``make chain`` on 2026-12-22 in a working tree whose code was that
of commit 23834c7, after ``make`` had rebuilt the size reports and netlists. The cells have no layout
yet, so nothing here is after extraction.

Testbench
---------

Every reference and bias is an ideal source in the bench, and the cells hold no ideal element.

.. list-table::
   :header-rows: 1

   * - Node
     - Bench source
   * - ``inp``, ``inn``
     - the differential drive about ``ref`` at 0.45 V, the electrode reference
   * - ``cmref``
     - 0.60 V
   * - ``hpref``
     - 1.25 V
   * - ``mid``
     - 0.90 V
   * - ``bias`` (preamplifier)
     - a sink of 0.25 uA to ground, times the corner's scale in the preamplifier size report
   * - ``ibias`` (high-pass core)
     - ``tail_ua`` times the corner's ``bias_scale`` in the core's size report
   * - ``ibias`` (DDA)
     - ``unit_ua`` times the corner's ``bias_scale`` in the DDA size report
   * - ``hpsel1``, ``hpsel0``, ``gain``
     - 0 V or 1.8 V for the setting under test
   * - ``fast``
     - 0 V
   * - ``out``
     - 2 pF to ground, the ``load_pf`` of the DDA size report

The models are those of the kit's combined library, and the length of every xhigh_po resistor is
scaled for its body's temperature coefficients at the run's temperature. The fixture starts each
cell at its sized operating point and runs with a gmin of 1e-14, as the core's own fixture does.
At every setting the bench refuses an operating point away from the sized one, in the same way
as the benches of the three cells.

You run the bench with ``make chain``. It runs tt, ss_cold and ff_hot in parallel, each in
``build/chain/CORNER/``, and prints each corner's figures as ``name = value`` lines when all
three have finished. A corner that fails is named, and make then fails.

Results
-------

All three corners meet every binding row of the limits file that this bench measures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Gain at 1 kHz, 40 dB setting (dB)
     - 38.5 to 41.5
     - 39.91
     - 40.02
     - 40.19
   * - Gain at 1 kHz, 46 dB setting (dB)
     -
     - 45.85
     - 45.97
     - 46.11
   * - Lower corner, code 0 (Hz)
     -
     - 40.4
     - 39.2
     - 42.4
   * - Lower corner, code 1 (Hz)
     -
     - 60.5
     - 57.6
     - 63.1
   * - Lower corner, code 2 (Hz)
     -
     - 89.5
     - 83.6
     - 95.7
   * - Lower corner, code 3 (Hz)
     -
     - 128.7
     - 117.5
     - 137.1
   * - Lower corner, highest over the codes (Hz)
     - at most 300
     - 128.7
     - 117.5
     - 137.1
   * - Upper corner, 40 dB setting (Hz)
     -
     - 31 271
     - 27 944
     - 36 041
   * - Upper corner, 46 dB setting (Hz)
     -
     - 31 577
     - 28 224
     - 36 298
   * - Upper corner, lower of the two settings (Hz)
     - at least 8000
     - 31 271
     - 27 944
     - 36 041
   * - Input noise, 300 Hz to 5 kHz (uVrms)
     - at most 5
     - 2.87
     - 2.73
     - 2.91
   * - Input noise of the devices alone (uVrms)
     -
     - 2.58
     - 2.45
     - 2.64
   * - THD, 5 mV peak at 1 kHz (%)
     - at most 1
     - 0.040
     - 0.064
     - 0.030
   * - Run time of the corner (s)
     -
     - 80
     - 87
     - 70

The gain at the 40 dB setting stays within 0.19 dB of 40 dB. The highest lower corner is 137 Hz
at ff_hot, under half the limit, and the lowest upper corner is 27.9 kHz at ss_cold, over three
times the limit. The noise is at most 2.91 uVrms and the distortion at most 0.064 %.

Measurements
------------

The gain is the magnitude of ``out`` over the differential input at 1 kHz, from an ac sweep of
100 points a decade from 1 Hz to 1 MHz. Both gain settings run at the highest cut-off (code 3),
and the four cut-off codes run at the 40 dB setting.

Each corner is the frequency where the response falls 3 dB under its level at 1 kHz, interpolated
in log frequency and dB. The level at 1 kHz is itself a little under the peak of the passband, so
a first-order edge at 130 Hz with a 27 kHz upper edge reads 127.7 Hz this way (test
``chain-hp-edge``). A corner that the sweep does not reach fails the run.

The noise is the input-referred spectrum, with the inputs at ``ref``, the 40 dB setting and
code 3, integrated over 471 points from 300 Hz to 5 kHz. The kit's xhigh_po bodies carry no
thermal noise in ngspice, so a noisy ngspice resistor of the same value is placed beside each of
the 18 kit resistors of the three cells and its noise current is copied across the kit resistor.
The resistors add 1.44 to 1.56 uV squared at the input.

The distortion is taken on ``out`` with a 5 mV peak differential sine at 1 kHz, the 40 dB setting
and code 3. The transient runs 14 ms in steps of at most 1 us, so the high-pass nodes settle for
10 ms, some eight time constants of code 3, and the THD covers harmonics 2 to 10 over the last
four periods.

Limits of these figures
-----------------------

The pseudo-resistors' noise is the kit's own channel noise, which the high-pass core results
(section Corners) put at about 0.7 of 4kT gds. If the core's whole 4kT gds figure from its size
report (0.83 to 1.24 uV squared at these corners) is added on top, which counts the kit's share
twice, the noise is still at most 3.12 uVrms, at ff_hot.

The cells are matched exactly, so the outputs carry no offset and the chain has no mismatch
here. The following were not measured by this bench:

* the common-mode rejection, the supply current and the power-supply rejection,
* the corners tt_cold, tt_hot, ss_hot and ff_cold, and the mismatch samples at tt,
* the noise and distortion at the 46 dB setting and at codes 0 to 2,
* the fast setting and the recovery from it,
* the bias block, for which ideal currents stand in.

At tt and ss_cold, ngspice reached several of the operating points only by its true gmin
stepping, after the dynamic gmin stepping had failed. The checks of the operating point passed at
every setting of every corner.
