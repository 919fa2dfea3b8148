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

Sizing
------

``quise/quise size eng_pair`` reads ``spec/eng_frontend.tcl`` and the pfet table at tt. Each
device carries half of the 5 uA tail current.

The weak-inversion gm/ID of each length is taken from the flat stretch of the gm/ID curve that
lies nearest strong inversion. Note that the sky130 pfet model shows a second, steeper
subthreshold slope below about 1 nA/um, where gm/ID climbs to about 31 /V. No usable bias of the
pair reaches it, so it is not taken as the weak-inversion value (17.4 to 17.7 /V at tt). The
inversion coefficient limit of 0.1 is then a gm/ID of at least 0.916 times that value. The gate
area is set by the larger of this limit and the offset budget, which holds the pair's random
offset to 1 mV at 3 sigma with the kit's own mismatch coefficient for the threshold
(5.86 mV um). Among the table lengths from 1 um up, the smallest gate area wins and the shorter
length breaks a tie. The fingers are 6 um wide and are grouped into equal units for the layout.

The thermal noise of the pair is held to its noise share. The flicker noise joins the sizing
when the tables carry noise columns.

The figures below were printed by ``quise size eng_pair`` during ``.ci/run`` on a clean clone
on 2026-12-22, at tt and 27 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - L
     - 1 um
   * - W per device
     - 768 um, 128 fingers of 6 um
   * - array
     - 8 rows by 8 columns of 4-finger units, and a ring of 36 dummy units
   * - drain current per device
     - 2.5 uA
   * - gm/ID
     - 19.7 /V
   * - gm per device
     - 49.3 uS
   * - inversion coefficient
     - 0.002
   * - random offset, one sigma
     - 0.30 mV
   * - thermal noise of the pair, 300 Hz to 5 kHz
     - 3.46 uV squared, against a share of 10.2 uV squared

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

``signoff run signoff/eng_frontend.toml`` runs DRC, LVS and extraction of the pair, and plants
the two layout faults (``missing_guard_ring`` and ``missing_dummy``), which the layout check must
catch. The specification rows of the front end have no benches yet, so they stand in
``signoff/pending`` and the run ends ``SIGNOFF OPEN``.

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
