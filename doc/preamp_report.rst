Preamplifier results
====================

The preamplifier ``eng_preamp`` is laid out by ``layout/eng_preamp.tcl`` (see the user guide) in
351.2 um by 110.2 um, 38,749 um2 as sign-off measures it, against its goal of 50,000 um2. The pair
cell takes 6,075 um2 of it. The cell is clean in DRC (the kit's KLayout deck and Magic) and
matches its schematic in LVS, 22 devices and 8 ports after parallel devices are merged.

Each figure below is given twice, on the schematic and after extraction, as schematic / extracted.
The extracted figures come from the sign-off run ``signoff run signoff/eng_frontend.toml -j 8``
at commit fd4de42 on 2026-12-22, with the layout extracted with wiring capacitance only
(parasitics ``c``). The schematic figures come from ``signoff sim signoff/eng_frontend.toml BENCH
--schematic`` for each preamplifier bench on the same commit. Each bench ran at the seven corners
of the limits file, and the ac and op benches also over 40 fixed-seed mismatch samples at tt. The
next stage is the one that ``fast`` presents (20 pF to 1.25 V) except in the loop bench, which also
runs it recording. The bias current comes from the testbenches' stand-in beta multiplier, and every
xhigh_po resistor is scaled for its body's temperature coefficients.

Wiring
------

Extraction adds 5,675 fF of wiring capacitance in 464 capacitors. The nodes that carry the signal
see the following, to any other net.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
   * - ``outn``, ``outp``
     - 1,066, 1,029
   * - ``inp``, ``inn``
     - 287, 287
   * - ``tail``
     - 526
   * - ``gate``, ``d7``, ``cm``
     - 262, 133, 27
   * - ``sa``, ``sb``
     - 138, 128

The upper corner falls by 3.2 % at tt, which is what the 1 pF on each output beside the 16 pF of
CO1 and CO2 leads you to expect. Extraction leaves the two halves unequal (the outputs' wiring
differs by 37 fF), and the CMRR at the corners without mismatch falls from over 240 dB to 125 dB,
still above the figures under mismatch. The CMFB margin falls by 1.4 degrees. No figure moved by
more than its margin, so no parasitic was traced further.

Wire resistance was left out of the sign-off netlist (the reason is in the configuration). One ac
run at tt on the same layout extracted with resistance (parasitics ``rc``, ``signoff sim`` with
that one setting changed) gave G1 = 20.042 dB, a CMRR of 126.3 dB and an upper corner of
20.03 kHz, against 20.032 dB, 127.2 dB and 20.05 kHz without it. The noise and operating-point
benches were not run with resistance.

Corners
-------

G1 includes the divider of the 20 pF coupling capacitor and 1 pF at the high-pass node.

.. list-table::
   :header-rows: 1

The noise is referred to the input from 300 Hz to 5 kHz, with the kit resistors' thermal noise put
back. The current is that of the tail and the CMFB tails. The loop margin is that of the recording
state, which is the smaller at every corner.

   * - Corner
     - G1 (dB)
     - CMRR at 1 kHz (dB)
     - Upper corner (kHz)
   * - tt
     - 20.02 / 20.03
     - 273 / 127
     - 20.7 / 20.0
   * - tt_cold
     - 20.08 / 20.09
     - 253 / 126
     - 18.5 / 17.9
   * - tt_hot
     - 20.35 / 20.36
     - 277 / 129
     - 24.0 / 23.2
   * - ss_cold
     - 20.05 / 20.06
     - 247 / 126
     - 18.4 / 17.8
   * - ss_hot
     - 20.33 / 20.33
     - 278 / 129
     - 23.9 / 23.2
   * - ff_cold
     - 20.11 / 20.12
     - 248 / 126
     - 18.5 / 17.9
   * - ff_hot
     - 20.38 / 20.38
     - 251 / 129
     - 24.0 / 23.3

The distortion is at 5 mV peak and 1 kHz, without and with a 3 mV electrode offset.

.. list-table::
   :header-rows: 1

Every corner meets its goal after extraction: G1 within 20 dB +- 0.8 dB, noise under 12.2 uV
squared with the load under 2.0, the current under 7.6 uA, the output common mode within 0.60 V
+- 30 mV, the tail VSD over 0.25 V, the sink headroom over 0.1 V and the CMFB margin over 45
degrees.

Mismatch
--------

The samples of the two netlists are not the same draws: the schematic gives each multi-unit device
one mismatch, while the extracted netlist gives each drawn unit its own.

.. list-table::
   :header-rows: 1

   * - Figure over 40 samples at tt
     - Least
     - Greatest
     - Mean
     - Sigma
   * - G1 (dB)
     - 19.64 / 19.48
     - 20.32 / 20.46
     - 20.02 / 20.06
     - 0.15 / 0.18
   * - CMRR at 1 kHz (dB)
     - 99.4 / 100.6
     - 128.8 / 126.8
     - 110.9 / 111.3
     - 7.8 / 7.3
   * - Output common mode (V)
     - 0.596 / 0.596
     - 0.621 / 0.620
     - 0.607 / 0.608
     - 0.006 / 0.006
   * - Input offset (mV)
     - -0.68 / -0.46
     - 0.63 / 0.75
     - -0.04 / 0.07
     - 0.31 / 0.30
   * - Current (uA)
     - 5.27 / 5.17
     - 5.76 / 5.84
     - 5.55 / 5.57
     - 0.11 / 0.12

The input offset gives a 3-sigma figure of 0.91 mV on the schematic and 0.97 mV after extraction,
within the pair's 1 mV budget but with little to spare. The output common mode keeps 8.6 mV
from its 0.63 V bound on the schematic and 10.1 mV after extraction. An earlier layout of the same
cell, with the CMFB loop crossing unity at the sink-gate pole, gave 0.6346 V in one extracted
sample, which led to the faster loop (see the user guide).

Hand checks
-----------

The distortion follows the tanh of a weak-inversion pair with the simulated gm/ID of 19.7 /V
(n UT = 50.8 mV). At 5 mV peak, x = 5 / 101.5 = 0.049, and HD3 = x^2 / 12 = 0.020 % against the
simulated 0.016 % at tt. With 3 mV of offset, HD2 = tanh(3 / 101.5) x / 2 = 0.073 % against the
simulated 0.059 %.

The tool's predictions are compared below with the testbenches at tt, with the models of the kit's
combined library. The G1, current, VSD, VDS and noise figures are those of the schematic runs above.
The CMFB figures were printed by ``make test`` (test preamp-cmfb-against-tool) in the last CI run.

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
     - 0.404 V
   * - input noise, of which load
     - 4.73, 1.25 uV squared
     - 4.77, 1.32 uV squared
   * - CMFB unity gain, lighter load
     - 33.2 kHz
     - 28.8 kHz
   * - CMFB margin, lighter load
     - 36.9 degrees
     - 68.3 degrees

The tail VSD is 0.11 V high in the tool, because the tables have the body at the source and the
pair's n-well is at ``vdd``. The tool's loop margin takes the whole gate capacitance of the sinks,
most of which their sources bootstrap, so it is low on purpose.
