Front end on the schematic
==========================

``eng_frontend`` joins the preamplifier, the high-pass core, the DDA and the bias block, with no
ideal element inside. Every figure below comes from the sign-off run of ``.ci/run`` on a clean
clone on 2026-12-22, on the schematic netlist ``build/netlist/eng_frontend.spice``, at the seven
corners of the limits file and under 40 fixed-seed mismatch samples at tt. The front end has no
layout yet, so every row also stands in ``signoff/pending`` as not met after extraction.

Binding rows
------------

The margin is the distance from the worst figure to the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the corners
     - Worst under mismatch
     - Margin
   * - gain_db
     - 38.5 to 41.5 dB
     - 40.54 dB (ff_hot), 40.19 dB least (tt)
     - 40.47 dB (sample 28), 39.91 dB least
     - 0.96 dB under the top
   * - hp_corner_hz
     - at most 300 Hz
     - 137.6 Hz (ss_hot)
     - 132.6 Hz (sample 38)
     - 162 Hz
   * - lp_corner_hz
     - at least 8 kHz
     - 28.3 kHz (ss_cold)
     - 31.5 kHz (sample 37)
     - 20.3 kHz
   * - noise_uvrms
     - at most 5 uVrms
     - 2.87 uVrms (ss_hot)
     - 2.88 uVrms (sample 27)
     - 2.12 uVrms
   * - cmrr_db
     - at least 60 dB
     - 90.4 dB (ss_hot)
     - 87.6 dB (sample 36)
     - 27.6 dB
   * - thd_pct
     - at most 1 %
     - 0.067 % (ss_cold)
     - 0.111 % (sample 16)
     - 0.89 %
   * - supply_ua
     - at most 20 uA
     - 14.71 uA (ff_hot)
     - 12.13 uA (sample 10)
     - 5.29 uA

THD is the worse of the two gain settings at the same 0.5 V peak output,
so the 46 dB setting takes 2.5 mV peak in. At 5 mV peak it would drive ``out`` past its 1.0 V
range.

Stretch rows
------------

.. list-table::
   :header-rows: 1

   * - Row
     - Target
     - Worst
   * - dynamic_range_db
     - at least 60 dB
     - 65.8 dB (ff_hot), met
   * - psrr_db
     - at least 60 dB
     - 46.0 dB (tt_hot), 45.5 dB under mismatch, not met
   * - area_um2
     - under 0.15 mm2
     - no layout yet

PSRR is set by ``mid``, which is half of ``vdd`` and which ``out`` follows at unity. Review row 31
gives the case and what a fix would need.

References and bias
-------------------

The op bench reads the levels and the currents that the bias block gives the other cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - ref (V)
     - mid (V)
     - hpref (V)
     - Multiplier (uA)
     - Preamplifier (uA)
     - DDA (uA)
     - Core (nA)
     - Supply (uA)
   * - tt
     - 0.4505
     - 0.9002
     - 1.2503
     - 0.257
     - 0.259
     - 0.210
     - 11.3
     - 11.74
   * - tt_cold
     - 0.4507
     - 0.9002
     - 1.2499
     - 0.224
     - 0.225
     - 0.182
     - 9.7
     - 10.08
   * - tt_hot
     - 0.4503
     - 0.9002
     - 1.2508
     - 0.318
     - 0.322
     - 0.261
     - 14.2
     - 14.66
   * - ss_cold
     - 0.4508
     - 0.9002
     - 1.2494
     - 0.224
     - 0.225
     - 0.181
     - 9.6
     - 10.05
   * - ss_hot
     - 0.4504
     - 0.9002
     - 1.2504
     - 0.318
     - 0.321
     - 0.260
     - 14.1
     - 14.62
   * - ff_cold
     - 0.4506
     - 0.9002
     - 1.2503
     - 0.224
     - 0.225
     - 0.182
     - 9.7
     - 10.10
   * - ff_hot
     - 0.4503
     - 0.9002
     - 1.2513
     - 0.318
     - 0.323
     - 0.262
     - 14.3
     - 14.71

``cmref`` read 0.6002 V at every corner. The multiplier's current is sized at 0.25 uA at tt and
27 C, and the tool's sum of the cells' branches gives 11.45 uA there, against 12.0 uA in the plan's
budget (test bias-against-op). The core's amplifier takes about 13 % more than its 10 nA unit at
tt. With it the core's bias loop kept 84 degrees of margin in the reviewer's runs (review row 33).

Start-up
--------

From a zero state with ``vdd`` ramped in 10 us and in 1 ms, the multiplier came within 1 % of its
final current 462 us at most after the ramp, the pseudo-resistor bias 1.05 ms, and ``out`` within
5 mV 520 us, all at ss_cold. Every current ended within 0.3 % of its operating point. The user
guide's Start-up testbench gives each corner.

Faults
------

The shorted pseudo-resistor now fails hp_corner_hz on the schematic, at 1 MHz (the top of the
sweep) at every corner. The quarter-size input pair is planted but not caught. Sign-off holds it
against the noise row after extraction, which cannot pass without a layout, and on the schematic
the quarter pair reads 3.39 uVrms at most (ss_hot, in a ``signoff run --only faults`` of the same
day), under the 5 uVrms row. The pair is sized by its 1 mV offset budget, and at a quarter of its
area it still meets its own 10.2 uV squared noise share in the tool.

Run time
--------

``.ci/run`` took 605 s on a clean clone with an empty ``HOME`` on this 8-core machine. Its sign-off
run took 171 s for the specification rows and goals and 66 s for the faults.
