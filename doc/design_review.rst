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
     - The hpcore_gate goal on the op bench (0.360 V at ss_cold, the lowest) and the hpcore_steps
       goal on the ac bench (smallest step 1.41, ss_cold), in the sign-off run of ``.ci/run`` on
       2026-12-22. The front end's hp_corner_hz rows read 137.6 Hz at most (ss_hot) on its schematic in
       the same run.
   * - 2
     - Every branch copying the beta multiplier current (xhigh_po, tc1 near -2.5e-3 per K) grows
       by 1.38 from 27 C to 85 C, so a 14.6 uA budget becomes 20.1 uA, and 23.7 uA with the
       resistors low.
     - high
     - The supply budget is set at 85 C: 12.0 uA at 27 C, 16.5 uA at 85 C, 19.4 uA with the
       resistors low. Other branches may use a flatter current.
     - The supply_ua rows on the front end's schematic: 14.71 uA at most (ff_hot) at the corners
       and 12.13 uA at most under mismatch, in the sign-off run of ``.ci/run`` on 2026-12-22. The
       reviewer of the bias block read 17.4 uA at 85 C with the resistors low. The crossings run
       (step 7) is not built yet.
   * - 3
     - With G2 = 20 the upper corner is GBW / G2 = 6 kHz, below the 8 kHz row, and the ac bench
       measured only the default gain.
     - high
     - Half of the DDA Miller capacitor switches with the gain tap, so GBW / G2 is constant.
       The ac bench prints the lower corner of both gain settings.
     - The dda_lp goal (lowest upper corner 45.7 kHz, ss_cold) and the dda_unity_low and
       dda_margin_spread goals (crossover at 46 dB 0.93 to 0.95 of that at 40 dB, margins within
       1.0 degree) in the sign-off run of ``.ci/run`` on 2026-12-22; ``make chain`` gives a lowest
       upper corner of 27.9 kHz over both settings at ss_cold. The front end's lp_corner_hz rows
       read 28.3 kHz at least (ss_cold) on its schematic in the same run.
   * - 4
     - ref and mid taken from a resistor string carrying the PTAT current move from 0.76 V to
       1.07 V between -20 C and 85 C, so the output crest clips at 85 C and the trough comes
       within 0.2 V of vss at -20 C.
     - medium
     - ref, mid and hpref are taps of one divider across the regulated vdd, each filtered and
       buffered.
     - The front end's op bench at every corner: ``ref`` 0.4503 to 0.4508 V, ``mid`` 0.9002 V,
       ``hpref`` 1.2494 to 1.2513 V and ``out`` 0.8997 to 0.9000 V, and the thd_pct rows (0.067 %
       at most, ss_cold, and 0.111 % under mismatch), in the sign-off run of ``.ci/run`` on
       2026-12-22.
   * - 5
     - With a DDA GBW of 120 kHz the loop gain at 1 kHz is 12, and its weak-inversion pairs at
       50 mV peak give HD3 of 2.0 % at ss, -20 C. A 10 mV electrode offset adds HD2 of 0.71 %.
     - high
     - The DDA pairs run at gm/ID of at most 12 per volt, GBW is at least 260 kHz at the 40 dB
       setting, and the offset tolerance is 3 mV.
     - The dda_gm_id goal (at most 11.6 /V, cold corners), the dda_gbw and dda_loop_gain goals
       (GBW 338 kHz or more, loop gain 29.0 dB or more at 1 kHz) and the dda_thd goal (0.068 % at
       most at full scale) in the sign-off run of ``.ci/run`` on 2026-12-22; ``make chain`` gives
       0.064 % at 5 mV peak and the highest cut-off setting (ss_cold). The front end's thd_pct
       rows read 0.067 % at most (ss_cold) on its schematic in the same run.
   * - 6
     - With Cc = 5 pF the two pseudo-resistors add 2.6 uVrms at 85 C, for a total of 5.05 uVrms
       with the passives low, and each 1 pF at the node costs 1.6 dB of gain.
     - high
     - Cc is 20 pF with its top plate on the node, the cut-off settings are 40, 60, 90 and
       130 Hz, and the pseudo-resistors have their own noise share.
     - The hpcore_noise goal (at most 1.20 uV squared at ss_hot) and the hpcore_divider goal
       (-0.42 to -0.49 dB) in the sign-off run of ``.ci/run`` on 2026-12-22. The front end's
       noise_uvrms rows read 2.87 uVrms at most (ss_hot) and its gain_db rows 40.19 to 40.54 dB
       on its schematic in the same run.
   * - 7
     - Equation 4.34 of the thesis assumes n UT in the drain term. With the well at the source
       the conductance of MPR at zero Vds is I_F / UT, so the equation overstates R_PR by n.
     - medium
     - R_PR is coded with 1/n taken from the tables.
     - Test hpcore-hand-rpr in ``make test`` of ``.ci/run`` on 2026-12-22: the tool's 58.30 Mohm
       with n = 2.132 against 59.48 Mohm from the simulated corner at tt (2.0 % under), and
       124.3 Mohm without 1/n (109 % over, outside the test's 15 %).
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
     - The start-up MSA, MSK and MSI inside ``eng_hpcore``, and the start-up testbench with its
       goals at every corner in the sign-off run of ``.ci/run`` on 2026-12-22: both currents within
       0.3 % of their operating points and settled 1.05 ms after the ramp at most (ss_cold). Without
       the circuit, ``startup_pr_bias_low`` and ``startup_hp_rest`` failed at tt and the cold
       corners and ``startup_pr_bias_settle`` at every corner, in ``signoff sim ... startup
       --schematic`` with ``fast`` held low.
   * - 12
     - When the ADC opens its sampling switch the buffer drives about 0.3 pF. A 0.5 V channel step
       then slews at 8 V/us, the comparators have about 12 ns to switch off, the output overshoots,
       the opposite boost fires and the two sources hunt. Every row uses a fixed 4 pF load.
     - medium
     - Both boost sources are disabled while the sampling switch is open, and a settling case
       disconnects the 4 pF, steps the input and reconnects it.
     - Not built yet (step 8). Listed under the ADC driver's pending row.

Review of the preamplifier as built
-----------------------------------

The preamplifier departs from the plan in four ways: degenerated sinks in moderate inversion, a
split-tail CMFB pair with a new 0.60 V input ``cmref``, a reference current drawn out of the cell,
and a stand-in beta multiplier whose pfets run at the pair's current density. One reviewer who had
no part in the design read these against the plan, the limits and the built netlist, and ran small
ngspice decks of its own. The reviewer found the four departures sound, with the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - ngspice makes the kit's xhigh_po body a behavioural element, which drops its tc1 and tc2.
       Every resistor reads the same at -20, 27 and 85 C, against 1.122 and 0.866 of the 27 C
       value in the kit's model. The branch current at 85 C read about 17 % low, and the high-pass
       corner of the next stage would read about 15 % low at 85 C.
     - high
     - The tool reads tc1, tc2 and tnom of the body from the kit and scales each fitted line. The
       testbenches scale every xhigh_po length by the same factor at the run's temperature.
     - Tests tables-body-factor-kit and preamp-correct-simulated; the preamp_current goal at 85 C.
       The front end's own decks must apply the same scaling (listed in the user guide).
   * - 14
     - The CMFB loop was checked only with the 20 pF loads that ``fast`` presents. While recording,
       each output sees 20 pF in series with 1 pF, and the margin fell to 34 to 40 degrees.
     - medium
     - A 16 pF MIM capacitor on each output, RD set for the lighter load, and the loop bench run
       in both states of the next stage, reporting the worse margin.
     - The preamp_cmfb_margin goal of 45 degrees at every corner.
   * - 15
     - The netlists repeated kit FETs with ``m`` alone, and the kit draws mismatch from ``mult``,
       so each repeated device carried the mismatch of one finger in schematic simulations. The
       pair's offset read about 3.4 mV sigma instead of 0.3 mV.
     - medium
     - Every repeated FET carries ``mult`` equal to ``m``. Netgen's LVS of the pair passes with it.
     - Test netlist-mult; the mismatch rows of the preamplifier.
   * - 16
     - The output common mode was held only at the corners. A 1 % mismatch between the CMFB tails
       and the tail moved it by about 8 mV, and 40 samples put it outside 0.60 V +- 30 mV.
     - low
     - Bias units of two 6 um fingers of 16 um length, and twice the CMFB gain through the output
       capacitors. The 3-sigma input offset was also over 1 mV, so the sinks' source resistors
       were made wide (xhigh_po_5p73).
     - The preamp_out_cm_low_mc, preamp_out_cm_high_mc and preamp_offset_mc goals.
   * - 17
     - The tool's tail headroom is about 0.1 V optimistic, because the tables have the body at the
       source and the pair's n-well is at ``vdd``.
     - low
     - Not changed in the tables. The op bench holds the simulated tail VSD to 0.25 V.
     - The preamp_tail_vsd goal; test preamp-op-against-tool.
   * - 18
     - The new ``cmref`` tap costs the bias block nothing if left unbuffered (it drives only gates),
       but the bias block must copy the stand-in multiplier, because G1 stays flat only with it.
     - low
     - Written as a rule for the bias block.
     - The bias block sizes its multiplier with the preamplifier's own procedure; the reviewer of
       the bias block read it within 0.6 % of the stand-in at every corner.
   * - 19
     - The sinks' source resistors carry 2.5 uA, and the kit models no flicker noise for xhigh_po.
       The reviewer could not settle whether poly flicker noise adds to the load's share.
     - low
     - None. The kit gives no data to bound it.
     - Not covered. Named in the closing note of the preamplifier.

Review of the high-pass core as built
-------------------------------------

The high-pass core departs from the plan in its details: MP2 rather than MP1 is the PMOS diode of
the Fig. 4.7 bias, the amplifier drives ``vbp`` through a PMOS MP0 with a Miller capacitor, n is
about 2.1 rather than 1.3, and the highest setting is held to 220 Hz. One reviewer who had no part
in the design read the core against the plan, the thesis, the sized netlist and the benches, and
ran ngspice decks of its own. The reviewer found the arrangement sound, with no stable state but
the intended one and the one with no current, and gave the findings below. A seventh, that the
figures quoted to it came from an older netlist, changed nothing in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The bias amplifier's loop was stepped only at the highest setting. At the lowest, the ladder
       into ``s1`` makes a pole that the well of MP1 lowers. At ss_cold, 1 pF on ``s1`` gave 49
       degrees and 14.5 % overshoot, and 2 pF gave 32 %, over the 20 % goal.
     - medium
     - The amplifier's tail went from 31 nA to 10 nA and its unity gain from 10 kHz to 3 kHz,
       with CM at 6.8 pF. The op bench steps ``hpref`` at the highest and the lowest
       setting, on the extracted core, whose ``s1`` carries 0.98 pF (0.48 pF of it MP1's well)
       and ``vbp`` 1.52 pF.
     - The hpcore_overshoot goal at every corner after extraction (0 % in the sign-off run of
       ``.ci/run`` on a clean clone of commit 469772d).
   * - 21
     - The kit's pfet near zero VDS is more linear than a device in weak inversion with its well on
       the source. With each MPR replaced by G0 UT (exp(v / UT) - 1), the distortion is 0.128 %
       at tt and 0.156 % at ss_cold, against 0.027 % and 0.040 % with the kit's device.
     - medium
     - The thd bench runs a second time with that law in each MPR and the goal holds its figure.
       The kit's figure is printed beside it.
     - The hpcore_thd goal of 0.2 %; test hpcore-thd-hand against the hand HD3 of x^2 / 24.
   * - 22
     - The noise is divided by G1 squared and not by G1 times the Cc divider. At ff_hot with the
       resistors and the MIM low, which no corner runs, the noise reads 1.70 uV squared.
     - low
     - None for the divider, because G1 is defined from the pair gates to the high-pass node with
       the divider in it, so the node's noise over G1 squared is the input's. The passives' low
       corner is left to the crossings study.
     - Not covered. Listed under release:study:crossings in ``signoff/pending``.
   * - 23
     - At ngspice's default gmin of 1e-12 S, the gmin across MP1's junctions leaks some 47 pA into
       the bias loop, so a dead start wakes within 20 ms in simulation. With 1e-15 S the loop
       stays dead for 100 ms at tt and ss_cold, with ``s1`` above ``hpref`` and MP0 off.
     - medium
     - Written as a rule for the start-up bench, which must run at a gmin of 1e-15 S or less and
       bring ``s1`` below ``hpref``.
     - The start-up testbench runs at 1e-15 S, and its goals hold ``s1`` and the pseudo-resistor
       bias current at every corner. A hand run of its 10 us ramp at tt with 1e-12 S woke the dead
       loop between 10 and 20 ms.
   * - 24
     - The core's own parasitics take the Cc divider to about -0.49 dB at tt, against the
       -0.42 dB that G1 carries for 1 pF on the node.
     - low
     - Not changed. G1 under mismatch keeps 0.37 dB above its low bound after the difference.
     - The hpcore_divider goal of -0.6 dB; the front end's gain_db rows, 39.91 dB at least under
       mismatch, in the sign-off run of ``.ci/run`` on 2026-12-22.

Review of the DDA as built
--------------------------

The DDA departs from the plan in five ways. Its noise share is 3.6 uV squared rather than 0.5. Its
NMOS pairs run in weak inversion with source resistors that bring each pair's gm/ID to 12 /V or
less. Its mirror load, output device and switches are pfet_01v8_lvt, which the tables now cover.
Each pair's body is its tail, for a p-well of its own in a deep n-well. The loose half of the
Miller capacitor is held on ``vss`` at the 46 dB setting. Two reviewers who had no part in the
design, the second checking the first's fixes, read it against the plan and the limits and ran
ngspice decks of their own at the seven corners and at crossings of the passives against the
transistors and of a 1.71 V supply. Neither found a stable state other than the intended one, a
floating node or a junction forward-biased in operation. Their findings and the share are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The plan's 0.5 uV squared for the DDA cannot be met at 3.0 uA with both pairs at gm/ID of
       12 /V or less. The four input devices' thermal and flicker noise, the load and the
       divider give 2.2 to 2.8 uV squared at the front end's input in ngspice.
     - medium
     - The share is 3.6 uV squared, so the plan's total becomes 17.3 uV squared (4.16 uVrms)
       against the 5 uVrms row. The reviewers found it affordable, the simulated chain being near
       9.2 uV squared at the worst crossing they ran. The plan's own budget table still lists 0.5.
     - The dda_noise goal (2.79 uV squared at most, ss_hot) in the sign-off run of ``.ci/run`` on
       2026-12-22; ``make chain`` gives 2.91 uVrms at most. At G1 0.8 dB low the share would read
       3.9. The front end's noise_uvrms rows read 2.87 uVrms at most (ss_hot) and 2.88 uVrms under
       mismatch in the sign-off run of ``.ci/run`` on 2026-12-22.
   * - 26
     - With the resistors and MIMs high against ss at -20 C, which no corner varies, GBW fell to
       222 kHz against 260 kHz, and after a first fix still 1.5 % short, because the tool's
       gm_eff / (2 pi Cc) ran some 10 % above the bench's crossover over the feedback factor.
     - medium
     - The tool sizes Cc with the MIM 12 % and the resistors 18 % high, and reads GBW as the bench
       does, with the finite gain of MO, the second pole and the zero. It now predicts GBW within
       1 % of the bench at tt.
     - Tests dda-gbw-against-loop and dda-check-gbw; the dda_gbw goal. The crossing itself is run
       only by the reviewers and is listed under release:study:crossings.
   * - 27
     - The tool held gm / (1 + n gm R) with the slope factor n of 1.43, where ngspice gives
       (gm + gmb) / gm of 1.25, so the pairs read 12.9 /V in simulation against the 12 /V limit.
     - low
     - The tables carry gmb, the resistor is sized from gm + gmb at 5 % under the limit, and the
       op bench reads the pairs' gm/ID from the operating point.
     - Tests dda-degeneration-hand and tables-spice-1 (gmb against ngspice within 2 %); the
       dda_gm_id goal (11.6 /V at most).
   * - 28
     - The margin falls under 60 degrees with more than about 7 pF on ``out`` at ff, 85 C with the
       passives low, and the user guide first claimed 10 pF.
     - medium
     - The port table gives the 2 pF that the benches load ``out`` with.
     - The DDA benches at 2 pF. The ADC driver's input is not built yet.
   * - 29
     - The 2.5 Mohm divider loads MO, so the open-loop gain is about 58 dB, and the loop gain at
       1 kHz at 46 dB read 27.5 to 27.9 dB at the corners and 27.0 dB at ff_hot with the passives
       high, under the 27.96 dB (25) that the plan gives for the 40 dB setting.
     - low
     - The divider draws a fifth of the output sink's current (3.1 Mohm), the Miller capacitor is
       smaller, and the tool holds the loop gain at both settings at the corners and at 40 dB with
       the passives high. At 46 dB with the passives high it predicts 27.3 to 29.1 dB, still under
       25 at some corners. In the reviewer's runs on the earlier sizing THD there read 0.12 % at
       most.
     - The dda_loop_gain goal over both settings (29.0 dB or more). Not covered at the crossing;
       named in the DDA report.
   * - 30
     - A 1 ns write to ``gain`` kicks ``out`` to about 0.5 and 1.5 V at ff_hot, and ``out``
       settles within 5 mV in up to 19 us.
     - low
     - A step bench and a goal of 25 us, and a rule in the user guide not to sample for 25 us
       after a write.
     - The dda_gain_settle goal (17.1 us at most, ss_cold).

Review of the bias block and the front end as built
---------------------------------------------------

The bias block adds to the plan a two-stage follower for ``mid``, because the DDA's string returns
its signal current there, and single-stage followers of one unit for ``ref`` and ``hpref``. Its
start-up is a PMOS diode from the multiplier's PMOS gates to its NMOS gates. One reviewer who had
no part in the design read the bias block and the front end against the plan and the limits, and
ran ngspice decks of its own at the seven corners, at 1.71 V, with the resistors low at 85 C and
under six mismatch samples. The multiplier matched the preamplifier's stand-in within 0.6 % at
every corner, the front end came up from zero at every corner with both ramps, no other DC state
was found, and each follower's loop had 83 degrees of margin or more inside the front end. The
findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - ``mid`` is half of ``vdd`` and ``out`` carries it at unity, so supply ripple at 1 kHz reaches
       ``out`` at 0.498 of its size and PSRR is 46 dB against the 60 dB stretch target. The tap's
       2 pF faces 2.25 Mohm and filters nothing in the band. With an ideal ``mid`` PSRR was 72 dB,
       and measured on ``out`` less ``mid`` it was 71 to 78 dB under mismatch.
     - medium
     - Not fixed. A subthreshold MOS resistor of 2 Gohm or more into the follower's input would
       put the tap's pole under 50 Hz, but its last 100 mV would then settle over seconds after
       power-up, so it needs a bypass switch at power-up, which the front end has no signal for
       yet. The ADC driver may instead take ``out`` against ``mid``, which rejects the ripple.
     - The psrr_db stretch rows, printed unmet.
   * - 32
     - At ss, -20 C the start-up diode sits some 0.85 V across, under its threshold, so a slow
       ramp starts the multiplier only when ``vdd`` is near its top, and the multiplier comes up
       as late as 1.1 ms after a 10 us ramp to 1.71 V. No row fails.
     - low
     - Not changed. The start-up testbench holds the time from the end of each ramp.
     - The start-up goals.
   * - 33
     - The multiplier runs 2.7 % above its sized 0.25 uA at tt in ngspice, so the front end's gain
       reads about 0.3 dB above the chain testbench's with ideal bias currents, and the core's
       amplifier takes 11.3 nA instead of 10 nA.
     - low
     - The user guide gives the simulated currents beside the sized ones. The core's bias loop
       keeps 84 degrees of margin with the real current in the reviewer's runs.
     - The front end's gain_db rows; test bias-against-op.

Review of the preamplifier layout
---------------------------------

One reviewer who had no part in the layout read its generator, drawing procedures, layout check,
the testbench change and the sign-off configuration, and flattened and extracted a copy of the
built cell with Magic to measure device positions, centroids and the roles that the benches probe.
The review ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The sinks M3 and M4 had centroids 1.82 um apart, because the east half of the row was the
       west half with the names swapped, and the R_L halves and both degeneration pairs were
       interleaved ABAB, one pitch apart. M9A and M9B were 22.5 um apart with unlike neighbours.
       The MIM array covers only part of the field and its gaps fall unevenly over the matched
       groups. The layout check passes all of these, because it looks only at the row ends.
     - medium
     - The east half of the sinks row is the west half mirrored, each matched resistor pair is
       drawn ABBA in an even count of segments, and M9A and M9B sit on each side of M6. Not
       fixed: the MIM coverage, and a centroid test in the layout check.
     - The layout check and LVS of the rebuilt cell in the sign-off run. No check measures
       centroids or the coverage.
   * - 35
     - Sign-off simulates the preamplifier with wiring capacitance only (parasitics ``c``), and
       the toml named a comparison with wire resistance that did not exist yet.
     - medium
     - One ac run with wire resistance at tt is now in ``doc/preamp_report.rst`` (G1 within
       0.01 dB, upper corner within 0.1 %). The noise and operating-point benches were not run
       with it.
     - The report's wiring section.
   * - 36
     - The testbench's search for probed devices by their nets would silently drop units of a
       wrapped netlist line, and breaks the CMFB loop at one device only, so a resize to more
       than one unit of M7 would stop the loop bench.
     - low
     - Continuation lines are joined, and the units found for each role must add up to its
       sized width within 1 %. The single M7 unit is kept; the bench fails with a message if it
       ever changes.
     - Tests preamp-roles-continued, preamp-roles-width and preamp-roles-short.

Review of the high-pass core layout
-----------------------------------

One reviewer who had no part in the layout read the requirements, the plan, both earlier reviews
and the whole change to the core's generator, drawing procedures, layout check, testbenches,
prediction and sign-off configuration. It rebuilt the cell from the committed size case with
Magic, extracted it flat and without flattening, ran the layout check and Magic's DRC on it, and
read the report of the sign-off run of ``.ci/run`` on a clean clone of commit d8cd4df. It ran no
ngspice. Figures marked "after" below come from the rebuilt cell or from that run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The south CCP row lies over the logic band and the ``fast_n`` track, so ``inp`` takes
       13.3 fF from ``fast_n`` and 3 to 6 fF from each select line, against the plan's rule that
       digital lines keep off the preamplifier outputs. A ``fast`` edge puts about 20 fC, some
       1.2 mV, on ``inp`` that decays in about 2 us through the preamplifier's output. No
       digital net puts more than 0.31 fF on ``hpp`` or ``hpn``.
     - low
     - Not fixed. Moving the logic band from under the plates changes the floorplan, and no metal
       lies between the devices' metal 2 and the plates' metal 3 for a shield.
     - No check measures it. The front end's layout is bound by the rule in the user guide
       (Blocks not built yet).
   * - 38
     - The channel orders its tracks by net name, so ``g`` lies next to ``hpn`` across MP1's
       block: ``g`` to ``hpn`` 32.5 fF against 6.1 fF to ``hpp``, and ``hpref`` to ``hpp``
       31.3 fF against 8.9 fF to ``hpn``. A code change moves ``g`` by about 18 mV a step and
       leaves some 70 uV differential on the nodes, fading over 1 to 4 ms.
     - low
     - Not fixed.
     - No check measures it.
   * - 39
     - Magic counts the metal 4 over each MIM unit against its metal-3 plate as well, about
       77 fF a unit that the capm plate screens in silicon, so the extracted Cc is 4.6 % high.
       The extracted corners read 3.6 to 5.1 % under the schematic's and the noise 8 to 10 % under,
       which flatters both maximum goals.
     - medium
     - The goals after extraction are tightened by as much: 210 Hz for the highest setting,
       1.37 uV squared for the noise, -0.58 dB for the divider.
     - The hpcore_corner, hpcore_corner_mc, hpcore_noise and hpcore_divider goals.
   * - 40
     - The noise figure refers the node's noise through a fixed G1 = 10, so node capacitance
       lowers it, where the input-referred noise through the real divider would not change.
     - low
     - Kept. G1 is the gain to the high-pass node with the 1 pF of the DDA's input, as the
       preamplifier's G1 rows measure it, so the core's line is counted as the plan counts it.
       The wiring beyond that 1 pF moves the divider by at most 0.08 dB (2 % in noise power),
       and the MIM overlap is taken up by the tightened goal (row 39). The prediction's scaling
       by the node capacitance was found right in sense and square.
     - The front end's noise rows, which refer through the simulated chain.
   * - 41
     - Every diffusion on ``hpp`` and ``hpn`` sits in the ``hpref`` well at zero bias, so the rest
       bench read under 1 nV at the highest setting and could fail only on a path of some GΩ.
     - low
     - The bench runs at the lowest setting, where the pseudo-resistors are about 190 Mohm, and
       the row's reason names any leak into the nodes.
     - Test hpcore-rest-leak, where 50 pA into ``hpp`` in a copy of the netlist reads 8.46 mV
       against 9.47 mV by hand; the hpcore_rest goal.
   * - 42
     - The step goals pass when every ladder section, or Cc, moves by the same factor, and the
       planted short_ladder_section is on the schematic at tt only, so nothing plants a fault
       against the step goals after extraction. By hand, RP1 at 0.85 of its length moves the top
       step by -4.5 % and passes.
     - low
     - Not fixed. The specification bounds only the highest corner, which a common scale still
       meets or fails on its own goal.
     - make check-hpcore in the short_ladder_section fault run.
   * - 43
     - The layout check holds the dummies of four groups, not those of the amplifier's pairs
       MA1 and MA2 or MA3 and MA4, whose offset moves ``s1`` off ``hpref`` and R_PR by about
       1.85 % a millivolt, nor the ladder's end segments or CM. The CCP rows lie on the cell's
       south and north edges with no dummy row beyond them.
     - low
     - Not fixed.
     - No check covers those groups.
   * - 44
     - ``inp`` and ``inn`` sit behind 26 trunks at the west, with the ``inp`` plate's metal 3 along
       the south edge and ``hpp``'s metal 4 just inside the north edge, and ``hpp`` and ``hpn``
       sit 30 um apart inside the capacitor field, reachable from the east only over CM. Wires
       that the top cell runs along either edge would couple to one node or one output alone.
     - medium
     - Not fixed in the core. The user guide binds the front end's layout to keep digital wires
       off both long edges of the core.
     - The front end's layout, not built yet.
   * - 45
     - ``hpp`` and ``hpn`` were labelled on the metal 4 of the MIM unit cells, so an extraction
       without flattening left both ports unconnected. Sign-off and the layout check flatten.
     - low
     - A metal-4 square is painted under each label in the core itself.
     - Test hpcore-ports-1, which failed on the generator of commit d8cd4df (no unit on ``hpp``)
       and passes on the rebuilt one.
