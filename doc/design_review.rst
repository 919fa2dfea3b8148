Design review
=============

The plan of the ENG front end was read by reviewers who had no part in it, working from the
requirements, the plan and the locked limits by reading and hand calculation. Nothing was
simulated in the review. Each finding changed the plan, and no limit was eased. The last column
names the test or run that covers the case, or the step of the plan that will add it while the
part is not built yet.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the pseudo-resistor source at mid (0.90 V), the gate of MP1 and MPR must sit near
       -0.08 V at ss, -20 C. The bias amplifier saturates, f_hp falls to about 10 Hz and the four
       cut-off settings give one corner, while the maximum-only hp row stays green.
     - high
     - The high-pass nodes and the MP1 source sit at hpref (1.25 V), which puts the gate at
       0.25 V or more at ss, -20 C. The DDA first pair is NMOS.
     - Not built yet (step 4 of the plan): op bench gate goal of 0.15 V and the ac bench check
       that the four corners are distinct and in order.
   * - 2
     - Every branch copying the beta multiplier current (xhigh_po, tc1 near -2.5e-3 per K) grows
       by 1.38 from 27 C to 85 C, so a 14.6 uA budget becomes 20.1 uA, and 23.7 uA with the
       resistors low.
     - high
     - The supply budget is set at 85 C: 12.0 uA at 27 C, 16.5 uA at 85 C, 19.4 uA with the
       resistors low. Other branches may use a flatter current.
     - Not built yet (steps 3 to 5): supply_ua rows at every corner, and the crossings run with
       the resistors low (step 7).
   * - 3
     - With G2 = 20 the upper corner is GBW / G2 = 6 kHz, below the 8 kHz row, and the ac bench
       measured only the default gain.
     - high
     - Half of the DDA Miller capacitor switches with the gain tap, so GBW / G2 is constant.
       The ac bench prints the lower corner of both gain settings.
     - Not built yet (step 4): lp_corner_hz rows over both gain settings.
   * - 4
     - ref and mid taken from a resistor string carrying the PTAT current move from 0.76 V to
       1.07 V between -20 C and 85 C, so the output crest clips at 85 C and the trough comes
       within 0.2 V of vss at -20 C.
     - medium
     - ref, mid and hpref are taps of one divider across the regulated vdd, each filtered and
       buffered.
     - Not built yet (step 5): op bench levels at every corner, thd_pct rows.
   * - 5
     - With a DDA GBW of 120 kHz the loop gain at 1 kHz is 12, and its weak-inversion pairs at
       50 mV peak give HD3 of 2.0 % at ss, -20 C. A 10 mV electrode offset adds HD2 of 0.71 %.
     - high
     - The DDA pairs run at gm/ID of at most 12 per volt, GBW is at least 260 kHz at the 40 dB
       setting, and the offset tolerance is 3 mV.
     - Not built yet (step 4): thd_pct rows at the highest cut-off setting.
   * - 6
     - With Cc = 5 pF the two pseudo-resistors add 2.6 uVrms at 85 C, for a total of 5.05 uVrms
       with the passives low, and each 1 pF at the node costs 1.6 dB of gain.
     - high
     - Cc is 20 pF with its top plate on the node, the cut-off settings are 40, 60, 90 and
       130 Hz, and the pseudo-resistors have their own noise share.
     - Not built yet (step 4): noise_uvrms rows at the highest setting, gain_db rows.
   * - 7
     - Equation 4.34 of the thesis assumes n UT in the drain term. With the well at the source
       the conductance of MPR at zero Vds is I_F / UT, so the equation overstates R_PR by n.
     - medium
     - R_PR is coded with 1/n taken from the tables.
     - Not built yet (step 4): one hand check of R_PR against a simulated corner frequency.
   * - 8
     - Equation 4.36 needs strong inversion, so an NMOS comparator works only above 0.96 V and a
       PMOS one only below 0.32 V at ss, -20 C, and the last 0.51 V of a falling step settles on
       the class-A current.
     - medium
     - Complementary input pairs in the follower and comparators, the equation applied to each
       pair type, and a class-A current of at least 1.5 uA.
     - Not built yet (step 8): settle_us and threshold_error_pct rows at ss_cold.
   * - 9
     - A full front-end run is about 220 ngspice runs, and no transient had been timed against
       the 30 minute share of CI.
     - low
     - One extracted THD run is timed before the bench length is fixed.
     - Not built yet (step 4): timed with the first THD bench.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ss, -20 C the ADC driver's NMOS comparator pair works only above 0.96 V and its PMOS pair
       only below 0.32 V, and the follower's pairs leave a gap from about 0.60 V to 0.80 V, which
       holds the 0.90 V rest level. A step from 0.40 V to 1.40 V ends where the NMOS pair works,
       so settling and threshold rows measured there pass.
     - high
     - The buffer must follow and switch anywhere from 0.40 V to 1.40 V, for example with
       low-threshold pairs whose ranges overlap at ss, -20 C.
     - Not built yet (step 8): threshold and settling measured at 0.40, 0.70, 0.90 and 1.40 V in
       both directions, worst reported. Listed under the ADC driver's pending row.
   * - 11
     - The pseudo-resistor bias sets its current from a mirror ratio and Rp, and zero current also
       satisfies that loop, yet only the beta multiplier has a start-up circuit. Every bench starts
       from a solved operating point, so a chip that never wakes up still passes.
     - high
     - The pseudo-resistor bias gets its own start-up circuit, and a transient bench ramps vdd from
       0 V in 10 us and in 1 ms at every corner, failing unless both bias currents and out settle.
     - Not built yet (steps 4 and 5). Listed under the front end's pending row.
   * - 12
     - When the ADC opens its sampling switch the buffer drives about 0.3 pF. A 0.5 V channel step
       then slews at 8 V/us, the comparators have about 12 ns to switch off, the output overshoots,
       the opposite boost fires and the two sources hunt. Every row uses a fixed 4 pF load.
     - medium
     - Both boost sources are disabled while the sampling switch is open, and a settling case
       disconnects the 4 pF, steps the input and reconnects it.
     - Not built yet (step 8). Listed under the ADC driver's pending row.
