QUISE user guide
================

QUISE sizes the recording front end of an ENG channel for cuff electrodes from gm/ID tables of
the SKY130 1.8 V devices, and draws each cell in Magic. This guide covers the input pair, which is
the first cell built. The rest of the front end follows the thesis Implantable System for
Peripheral Nerve Stimulation and Recording (section 4.1).

Input pair
----------

The pair ``eng_pair`` contains the two PMOS input devices of the preamplifier (pfet_01v8). M1
takes ``inp`` and drives ``dp``, M2 takes ``inn`` and drives ``dn``, and both sources join at
``tail``. Their n-well is tied to ``vdd``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - gates of M1 and M2, DC coupled to the electrodes
   * - dp, dn
     - output
     - drains of M1 and M2, into the gain resistor and sinks
   * - tail
     - inout
     - common source, fed by the tail current source
   * - vdd
     - supply
     - n-well and n-tap guard ring, dummies
   * - vss
     - supply
     - p-substrate ring

Device tables
-------------

``quise/quise tables`` characterises pfet_01v8 and nfet_01v8 at every corner of the limits files
(tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold and ff_hot), which gives 14 tables in
``build/tables/DEVICE_CORNER.tsv``. Each table comes from one ngspice run of
``sweeps/fet_table.spice``, which loads the models once and holds one 6 um finger at each length
(0.5, 1, 2, 4 and 8 um). The runs go in parallel, one ngspice thread each, up to ``QUISE_JOBS``
at a time (the machine's core count by default). ``make`` rebuilds them when one is missing or
older than the deck, the tool or the limits file. They are never committed.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - l_um, vds_v, vgs_v
     - um, V
     - sweep point; |VGS| from 0 to 1.8 V in 10 mV steps, |VDS| of 0.3 and 0.9 V
   * - id_a_per_um
     - A/um
     - drain current per um of width
   * - gm_id, gds_id
     - 1/V
     - gm and gds over the drain current
   * - vth_v
     - V
     - threshold voltage, magnitude
   * - ft_hz
     - Hz
     - gm / (2 pi Cgg)
   * - thermal_a2_hz_um
     - A^2/Hz/um
     - drain thermal noise current density
   * - flicker_a2_hz_um
     - A^2/Hz/um
     - drain flicker noise current density at 1 Hz
   * - flicker_slope
     - 1
     - exponent af of the flicker density, which falls as 1/f^af, taken between 1 Hz and 1 kHz

The body is tied to the source. The noise columns come from a noise analysis at every sweep point,
with the drains on a noiseless 1 ohm load so that each device's channel thermal and flicker
sources appear as per-device output densities. A table that lacks a column, or whose header names
another device, corner, process or temperature than the limits file gives, is refused with a
message that names it.

The table build was timed on 2026-12-22 with ``tclsh sweeps/time_tables.tcl``, which builds all
14 tables both ways into ``build/timing/``: as above, and with one ngspice process per length
(70 runs, each loading the models). Nearly all of a run is the model load.

.. list-table::
   :header-rows: 1

   * - QUISE_JOBS
     - one run per table, wall and CPU
     - one run per length, wall and CPU
     - ratio of wall times
   * - 2
     - 28.3 s, 54.2 s
     - 121.5 s, 239.8 s
     - 4.3
   * - 8 (the machine's count)
     - 9.6 s, 58.5 s
     - 33.3 s, 253.0 s
     - 3.5

Sizing
------

``quise/quise size eng_pair`` reads ``spec/eng_frontend.tcl`` and the pfet tables of every corner.
Each device carries half of the 5 uA tail current at every corner, at a VSD of 0.9 V.

The width of the pair is the largest of three widths, found for each table length from 1 um up:

* the width that keeps the inversion coefficient at or below 0.1 at every corner,
* the width that gives the gate area the offset budget needs (the pair's random offset at 1 mV,
  3 sigma, with the kit's own threshold mismatch coefficient of 5.86 mV um), and
* the narrowest width whose input-referred noise from 300 Hz to 5 kHz, thermal and flicker, meets
  the pair's share of 10.2 uV squared at the worst corner.

The length with the smallest gate area wins, and the shorter length breaks a tie. The fingers are
6 um wide and are grouped into equal units for the layout.

The inversion coefficient is the drain current density over the density at which gm/ID has fallen
to 0.618 of its weak-inversion value, which is IC = 1 in the EKV relation. The weak-inversion
gm/ID is read from the flattest stretch of the curve nearest strong inversion. Note that the
sky130 pfet model shows a second, steeper subthreshold slope at low current (gm/ID near 30 /V at
27 C), and at 85 C its main plateau shrinks to a shoulder near 15.4 /V. The flat stretch is
therefore found by walking down from strong inversion to the first point where the slope of gm/ID
stops falling, rather than by taking the largest gm/ID of the sweep.

The figures below were written by ``quise size eng_pair`` to ``build/size/eng_pair.tcl`` during
``.ci/run`` on a clean clone on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - L
     - 1 um
   * - W per device
     - 768 um, 128 fingers of 6 um, set by the offset budget (617 um before rounding)
   * - array
     - 8 rows by 8 columns of 4-finger units, and a ring of 36 dummy units
   * - gm/ID and gm per device at tt
     - 19.7 /V and 49.3 uS
   * - highest inversion coefficient
     - 0.0037
   * - random offset, one sigma
     - 0.30 mV
   * - input noise of the pair, 300 Hz to 5 kHz
     - 3.98 uV squared at ss_hot (worst), 3.22 uV squared at tt_cold (least), 3.48 at tt
   * - flicker part of that noise
     - 1.6 to 2.1 uV squared

The pair is set by its offset budget, and its noise stays well inside its share at every corner.

Predictions
-----------

``quise/quise predict eng_pair`` reports, for each sized device at each corner, the drain current,
VDS and VGS, gm, gds, the inversion coefficient, the thermal, flicker and total noise that it
contributes from 300 Hz to 5 kHz referred to the pair's input, and its region (weak, moderate or
strong inversion, and saturation or triode). The values are read from the tables at the device's
bias. With ``--corner CORNER --op FILE`` the bias is taken from an operating point instead, a
tab-separated file with the columns ``device id_a vds_v vgs_v gm_s gds_s``.

The region is weak below an inversion coefficient of 0.1 and strong above 10. A device is in
saturation when VDS is at least the saturation voltage UT (2 sqrt(IC + 0.25) + 3).

The ``predict`` bench (``benches/predict.tcl``) runs at every corner on the netlist that
``signoff`` hands it. It finds the FETs of the cell, follows any subcells, and matches each FET to
a sized device when its type, gate, body and length agree and its drain and source are the sized
ones in either order. The fingers of a device are summed and their width must add up to the sized
width. A FET whose drain and source share one net is a dummy and is left out, and any other FET
that matches no sized device fails the bench. The testbench ``benches/predict_eng_pair.spice``
feeds the tail with the sized current, holds each drain at the sized VSD below the tail and reads
the drain currents through a noiseless transresistance. The bench runs the operating point, writes
the summed operating point of each device to ``op.tsv`` in its run folder, predicts the devices at
that bias, and runs a noise analysis of the differential input. It prints ``gm_error_pct``, the
largest gm error of any sized device, and ``noise_error_pct``, the error of the predicted input
noise against ngspice. The gds of each device is printed beside them without a bound.

The figures below were printed by the sign-off run of ``.ci/run`` on 2026-12-22, on the extracted
pair.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_error_pct
     - noise_error_pct
   * - tt
     - 0.205
     - 0.629
   * - tt_cold
     - 1.103
     - 1.376
   * - tt_hot
     - 0.715
     - 1.955
   * - ss_cold
     - 0.995
     - 1.760
   * - ss_hot
     - 0.571
     - 2.058
   * - ff_cold
     - 1.126
     - 1.739
   * - ff_hot
     - 0.802
     - 2.162

The following limits of the predictions are known.

* The tables are taken with the body at the source. The pair's n-well sits at ``vdd``, so its VSG
  in the testbench is 0.92 V at tt against the predicted 0.81 V. The gm in weak inversion hardly
  moves with the body bias, so the gm error stays near 1 %, but the predicted VGS does not hold
  for the pair.
* The predicted gds is 11.5 % to 23.1 % under the simulated one over the seven corners. One
  finger of the pair at tt, simulated alone at 19.5 nA and a VSD of 0.9 V, gives 0.78 nS with its
  body at the source and 0.94 nS with its body at 1.8 V, which accounts for the 16.6 % seen at tt.
  No limit bounds gds yet.
* The kit's thermal noise model (BSIM4 with tnoimod = 1) does not reduce to shot noise in weak
  inversion. At the pair's 3.3 nA/um at tt it gives 0.53 of 2qID for the pfet and 1.84 for the
  nfet. The predictions follow the model, which the sign-off also simulates, so the noise error
  stays small. The two hand-calculation cases that show it are listed in ``tests/misses``.

Layout
------

``make layout`` draws ``build/mag/eng_pair.mag`` with ``layout/eng_pair.tcl``. The units are
placed with Magic's own pfet generator in ABBA order along each row, and the order is mirrored in
alternate rows, so M1 and M2 share one centroid in x and y. A dummy unit is placed at each row end,
and a full row of dummy units above and below the array. Each dummy has its gate, source and drain
on ``vdd``. An n-tap guard ring on ``vdd`` closes around the array, with n-tap strips between the
rows to keep every device within the latch-up distance of a tap, and a p-tap ring on ``vss``
closes around that. The inputs leave on the west side and the drains and ``tail`` on the east
side.

``make check-layout`` runs ``layout/check_pair.tcl`` in Magic on the built cell. It fails when
either ring is not closed, or when a row-end dummy or a dummy of the top or bottom row is missing
or not tied to ``vdd``. It also fails on a missing or garbled layout.

Sign-off
--------

``signoff run signoff/eng_frontend.toml`` runs DRC, LVS and extraction of the pair, the
``predict`` bench at every corner, and three planted faults. The layout check must catch
``missing_guard_ring`` and ``missing_dummy``. ``swapped_np_tables`` makes the tool read the nfet
table for pfet devices and the reverse, which must fail ``gm_error_pct`` (in the run above its gm
errors ran from 12.3 % to 48.5 %). The other specification rows of the front end have no benches
yet, so they stand in ``signoff/pending`` and the run ends ``SIGNOFF OPEN``.

Blocks not built yet
--------------------

The rules below come from the second review of the plan and bind the blocks when they are built.
Each stands in ``signoff/pending`` until then.

* The pseudo-resistor bias needs its own start-up circuit, because zero current also satisfies
  its loop. A transient bench must ramp ``vdd`` from 0 V in 10 us and in 1 ms at every corner and
  fail unless both bias currents and ``out`` settle.
* The ADC driver buffer must follow its input and switch its boost sources anywhere from 0.40 V
  to 1.40 V at ss, -20 C. Its threshold and settling are measured at 0.40, 0.70, 0.90 and 1.40 V
  in both directions, and the worst is reported.
* Both boost sources of the ADC driver must be disabled while the ADC's sampling switch is open,
  so that they cannot hunt against each other on the wiring capacitance alone. A settling case
  disconnects the 4 pF load, steps the input and reconnects it.
