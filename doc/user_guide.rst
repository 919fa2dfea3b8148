QUISE user guide
================

QUISE sizes the recording front end of an ENG channel for cuff electrodes from gm/ID tables of
the SKY130 1.8 V devices, and draws each cell in Magic. This guide covers the input pair, the
preamplifier built around it, and the high-pass core and the differential difference amplifier
(DDA) of the capacitively coupled stage. The rest of the front end follows the thesis Implantable
System for Peripheral Nerve Stimulation and Recording (section 4.1).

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

Preamplifier
------------

The preamplifier ``eng_preamp`` is the circuit of the thesis Fig. 4.4 (section 4.1.1). The pair
cell ``eng_pair`` is fed from a PMOS tail M5 and loaded by the NMOS current sinks M3 and M4. The
gain resistor R_L is split into two equal halves RL1 and RL2 between the outputs, and their
midpoint ``cm`` carries the output common mode to a CMFB amplifier, which holds it at the 0.60 V
of ``cmref`` through the sink gates. M1 drives ``outn`` and M2 drives ``outp``, so ``outp`` rises
with ``inp``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - electrode contacts, DC coupled to the pair gates
   * - outp, outn
     - output
     - differential output, 0.60 V common mode, into the coupling capacitors of the next stage
   * - cmref
     - input
     - 0.60 V reference of the output common mode
   * - bias
     - input
     - reference current of 0.25 uA at 27 C, drawn out of the pin by the bias block
   * - vdd, vss
     - supply
     - 1.8 V and ground

Every current is a whole number of 0.25 uA units mirrored from the diode M6 (pfet_01v8, two
6 um fingers of 16 um length): 20 units in the tail M5 and one in each of the CMFB tails M9A and
M9B. Each sink M3 and M4 is ten units of the NMOS diode M12 (nfet_01v8, 6 um by 8 um) with a
source resistor, and M12 is fed by the CMFB pair. The sinks therefore carry ten times the current of the CMFB side that feeds
M12, and the loop settles where the CMFB pair is balanced.

The sinks are degenerated because the kit's nfet_01v8 is too noisy to meet the load's noise share
on its own within the 0.6 V below the outputs. Computed from the tt tables, an undegenerated
pair of sinks of 8 um length at a gm/ID of 5 /V would add about 1.8 uV squared of thermal and 35 to
60 uV squared of flicker noise at the input (at a VDS of 0.3 and 0.9 V), against a share of 2.0. The
source resistor RS3 (or RS4) of 80 kohm takes 0.2 V at 27 C, and it divides the FET's drain noise
by (1 + n gm R)^2, where n gm stands for gm + gmb with the body at ``vss``. The sinks then run in
moderate inversion rather than strong, and most of their noise is the resistor's own. Because the
resistor sets each sink's current, it is drawn wide (xhigh_po_5p73), so that its mismatch adds
little to the input offset.

The CMFB amplifier is a PMOS pair with a tail on each side, M7 on ``cm`` and M8 on ``cmref``, and
a resistor RD between the two sources. M8 drives the diode M12, and M13 is its twin on the drain
of M7. The sink gates are a large capacitance, because the sinks are long, so the loop is made slow
on purpose: RD lowers the pair's transconductance until the loop crosses unity at 1.5 times the
pole of the sink gates. A slower loop (unity at the pole) left the output common mode 10 mV above
0.60 V and within 1.4 mV of its 0.63 V bound under mismatch on the schematic, and one sample of
the extracted cell went past it. The common-mode load changes with the next stage. While ``fast`` holds the high-pass
nodes, each output sees the 20 pF coupling capacitor, and while the channel records it sees that
capacitor in series with the 1 pF at the node. A 16 pF MIM capacitor from each output to ``vss``
(CO1, CO2) keeps the lighter load within a factor of 2.1 of the heavier, and RD is set for the
lighter one. The CMFB devices carry only common mode, so their noise stays out of the differential
output.

All resistors are xhigh_po, and their third terminal is on ``vss``. Note that the ratio of M12's
source resistor (xhigh_po_1p41, 800 kohm) to the sinks' (xhigh_po_5p73, 80 kohm) moves with the
width bias of the poly, which the corners of the limits file do not vary. The CMFB loop takes up
such an error as a shift of the output common mode.

Each repeated FET in the netlists carries ``mult`` equal to ``m``. The kit's FET models draw their
mismatch from ``mult`` and ignore ``m``, so a device repeated with ``m`` alone would carry the
mismatch of a single finger in the schematic simulations.

High-pass core
--------------

The high-pass core ``eng_hpcore`` couples each preamplifier output through a 20 pF MIM capacitor
(CCP, CCN, top plate on the node) onto a high-pass node, ``hpp`` or ``hpn``, which a PMOS
pseudo-resistor (MPRP, MPRN) ties to ``hpref``. Each side is a first-order high-pass whose corner
is set by the pseudo-resistor's conductance at zero VDS. The core's own testbenches load each
node with 1 pF for the DDA's input, whose gate is sized to 0.48 pF.

The pseudo-resistors are biased by the circuit of the thesis Fig. 4.7 (section 4.1.2). MP1 and
MP2 (pfet_01v8, each in its own n-well on its source) share the gate ``g``, which also drives both
MPRs. MP2 is diode connected and carries N = 10 times the current of MP1, because the NMOS diode
MN1 on MP1's drain is mirrored by MN2 (ten units) into ``g``. The ladder resistor Rp between
``vbp`` and MP1's source ``s1`` carries the current of MP1 and that of MN3 (D = 1 unit), so its
drop equals the gate voltage step of MP1 and MP2, n UT ln N. An amplifier holds ``s1`` at
``hpref``: the NMOS pair MA1 and MA2 with the PMOS mirror MA3 and MA4 drives the gate of MP0,
which feeds ``vbp``, and the MIM capacitor CM from its gate to ``vbp`` compensates the loop. The
pseudo-resistors then see the gate-source voltage of MP1 with their source and well on ``hpref``.

Note that MP2, not MP1, is the PMOS diode. With MP1 as the diode and MN3 mirrored from MP2's
branch, a prototype in ngspice found a second stable state with ``g`` and ``s1`` at 0 V and MP2
carrying some 140 uA, because MN3 then pulls ``s1`` down in proportion to MP2's current. In the
built arrangement MN3 follows MP1's own current, and the review of the built core found no state
other than the intended one and the one with no current.

The state with no current is left by a start-up of three devices. In that state ``s1`` floats
above ``hpref``, so the amplifier holds MP0 off and nothing in the loop moves. MSA, a copy of MP0
with its gate on ``ao``, feeds the node ``awake``, and MSK, one unit on ``ibias`` drawn 16 um
long, pulls ``awake`` down with about 6 nA. While MP0 carries nothing, ``awake`` falls and MSI
drives current from ``vdd`` into ``n1``. MN3 copies that current out of ``s1``, the amplifier
turns MP0 on, and MSA lifts ``awake`` to within about 0.5 mV of ``vdd``, which turns MSI off.
Once the loop is up, the start-up draws only MSK's current. Because MSK copies ``ibias``, the
core wakes only once the bias block delivers its current.

The cut-off register selects one of four taps of Rp. The ladder is four sections of
xhigh_po_0p35 from ``s1`` (RP0 to RP3), and a tree of PMOS switches with their wells on ``vbp``
connects ``vbp`` to the tap of the code: ``hpsel1`` picks a pair of taps (MS4, MS5) and ``hpsel0``
one tap of the pair (MS0 to MS3). ``fast`` ties both high-pass nodes to ``hpref`` through the PMOS
switches MFP and MFN, whose wells are on ``hpref``. Each logic input drives the core's own
inverters, two for each ``hpsel`` bit and one for ``fast``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - preamplifier outputs ``outp`` and ``outn``, 0.60 V at rest
   * - hpp, hpn
     - output
     - high-pass nodes, at ``hpref`` at rest, into the DDA's first pair
   * - hpref
     - input
     - 1.25 V reference of the high-pass nodes and of MP1's source
   * - hpsel1, hpsel0
     - input
     - the two bits of ``hpsel[1:0]``, code 0 for the lowest corner (40 Hz), 3 for the highest
       (130 Hz), at 1.8 V CMOS levels
   * - fast
     - input
     - 1 ties the high-pass nodes to ``hpref``
   * - ibias
     - input
     - 10 nA sunk from the bias block into the amplifier's NMOS diode MA6
   * - vdd, vss
     - supply
     - 1.8 V and ground

The bus ``hpsel[1:0]`` is written as two ports, because ngspice reads a node name with brackets
in it as an indexed vector.

Differential difference amplifier
---------------------------------

The second gain stage ``eng_dda`` is the differential difference amplifier of the thesis
(section 4.1.2). Its first NMOS pair (MA1, MA2) reads the high-pass nodes ``hpp`` and ``hpn`` at
``hpref``. Its second NMOS pair (MB1, MB2) compares the feedback tap ``fb`` with ``mid``. The drains
of MA2 and MB1 meet at the diode ``x`` of the PMOS mirror ML1 and ML2, and those of MA1 and MB2 at
its output ``y``, which drives the output device MO against the sink MS. The resistor string from
``out`` to ``mid`` (RT, RM, RBT) closes the loop, so that

out - mid = G2 (hpp - hpn), with G2 = 1 + R2 / R1 = 10 or 20

and ``out`` rests at ``mid``. The string draws no current at rest, and at full swing it draws a
quarter of the output sink's current.

Each pair has its own tail (MTA, MTB), and each device a source resistor to its tail (RA1, RA2,
RB1, RB2, xhigh_po_1p41). The devices run in weak inversion at a gm/ID of about 24 /V, where their
noise per unit of gm is lowest, and the resistors bring each pair's gm/ID, gm / (1 + (gm + gmb) R)
over the drain current, to 12 /V or less at every corner. The pair's input range is then set by
its resistors. Each pair's body is its tail node, so the pair must be drawn in a p-well of its own
inside a deep n-well. The two pairs then see the same body effect, and G2 stays the resistor
ratio. With the bodies on ``vss``, the first pair's gm was 4.7 % above the second pair's at tt and
G2 came out 0.2 dB high.

The load ML1, ML2 and the output device MO are pfet_01v8_lvt. A pfet_01v8 diode drops some 1.25 V
at ss, -20 C, which would put the first pair's drains below its sources, because the pair's gates
sit at 1.25 V. The low-threshold diode drops 0.75 V there.

The gain input switches the feedback tap and half of the Miller capacitor. At ``gain`` = 0 (40 dB)
the tap switch MG10 joins ``fb`` to the tap ``t10``, and MCON joins the second half CC2 of the
Miller capacitor to ``y`` beside CC1. At ``gain`` = 1 (46 dB) MG20 joins ``fb`` to ``t20``, and
MCOFF holds CC2's free plate ``mc`` on ``vss``, where CC2 then loads ``out``. GBW doubles with
G2, so the loop crosses unity at the same frequency and with the same margin at both settings.
After a write to ``gain`` the switches' gate charge kicks ``out`` away from ``mid``, as far as
0.53 V and 1.53 V at ff, 85 C, and ``out`` takes up to 17.1 us (ss_cold) to come back within
5 mV, in the step testbench below in the sign-off run of ``.ci/run`` on 2026-12-22. The channel
must not sample for 25 us after a write.
MG10, MG20 and MCON are low-threshold PMOS devices with their wells on their own sources, so that
they conduct at the taps' 0.90 V and at the 1.0 to 1.35 V of ``y`` at every corner. MCOFF is an
NMOS, because with ``mc`` held on ``out`` instead, the plate rose up to 0.36 V above the well of
MCON at ss, -20 C, and the junction's current into ``y`` raised the distortion at 46 dB from
0.05 % to 0.63 % in ngspice. The inverter MGIN, MGIP gives ``gain_n``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - hpp, hpn
     - input
     - high-pass nodes, 1.25 V at rest
   * - out
     - output
     - channel output, 0.90 V at rest, 0.40 to 1.40 V at full scale, into the 2 pF that the
       testbenches load it with
   * - mid
     - input
     - 0.90 V reference of the second pair and of the resistor string
   * - gain
     - input
     - 0 selects G2 = 10 (40 dB in the front end), 1 selects G2 = 20 (46 dB), at 1.8 V CMOS levels
   * - ibias
     - input
     - 0.2 uA sunk from the bias block into the NMOS diode MD
   * - vdd, vss
     - supply
     - 1.8 V and ground

Bias block
----------

The bias block ``eng_bias`` feeds the other three cells and gives the front end its references.
Its current comes from the preamplifier's own beta multiplier: MBA (78 um) and MBB (8 times as
wide, with RB of xhigh_po_1p41 in its source and its well on its source) are pfet_01v8 of 1 um
length at the input pair's current density, and the NMOS mirror MNA, MNB forces their currents
equal. Both pfets then run in weak inversion, so the current is n UT ln 8 / RB, sized at 0.25 uA
at tt and 27 C from the tables. ngspice gives 0.257 uA there (test bias-against-op of
``make test``), so every current that follows it reads about 3 % above its sized value. It follows
gm1 of the input pair, which keeps G1 flat over temperature, and it rises to about 1.24 times at
85 C.

The zero-current state also satisfies the multiplier, so a PMOS diode MSU hangs from ``vp`` (the
PMOS gates) down to ``vn`` (the NMOS gates), with its well on ``vp``. In the dead state ``vn``
rests on ``vss`` and ``vp`` near ``vdd``, and MSU pours current into MNB's diode. Once the
multiplier runs, the two gates sit 0.29 V (ss_cold) to 0.61 V (ff_hot) apart, under MSU's
threshold, and MSU carries at most 0.36 nA (ff, 85 C), 0.12 % of the unit, in the
``startup_vsg_v`` and ``startup_na`` figures of ``quise size eng_bias``.

Each output is a whole number of fingers. The NMOS mirror sinks one unit (0.25 uA) out of the
preamplifier's ``bias`` pin, where its diode M6 takes it. The PMOS source MPS is a diode of five
fingers carrying one unit, so each of its fingers carries 0.05 uA: four of them give the DDA's
0.2 uA, and one more feeds an NMOS diode MNH of five fingers, whose single-finger copy MNK and the
PMOS pair MPK, MPO give the high-pass core's 10 nA. The tails of the followers below are whole
units of the same sources.

One divider of xhigh_po_0p35 across ``vdd`` (RD4 to RD0, 9 Mohm, 0.2 uA) gives ``ref`` (0.45 V),
``cmref`` (0.60 V), ``mid`` (0.90 V) and ``hpref`` (1.25 V). The taps are one resistor type, so
they hold their ratio over temperature and corner, and each tap carries a 2 pF MIM to ``vss``.
``cmref`` drives only the gates of the preamplifier's CMFB pair and stays unbuffered. ``ref`` and
``hpref`` each come from a single-stage follower of one unit: a pfet_01v8 pair into an NMOS mirror
for ``ref``, and an NMOS pair into a pfet_01v8_lvt mirror for ``hpref``, each with 2 pF on its
output. A low-threshold pair at 0.45 V would leave its own drains too little room above the NMOS
mirror at ff, 85 C.

``mid`` comes from a two-stage follower. The DDA's resistor string returns its signal current,
up to 0.16 uA at full swing, into ``mid``. A single-stage follower's output resistance is about
1 / gm, 150 to 250 kohm at 0.5 uA, and with the string's 3.1 Mohm it would raise G2 by 5 to 8 %.
The first stage is a pfet_01v8_lvt pair into an NMOS mirror, the second an NMOS common source MM5
of two units against the PMOS source MM6. The Miller capacitor CMC (2.9 pF) with RZ in series
puts the loop's crossover near 100 kHz. The ``bias_mid`` testbench below reads the margin, the
loop gain at 1 kHz and the output impedance of ``mid`` with 5 pF and the DDA's string on it. The
port must see no more than 5 pF.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref, cmref, mid, hpref
     - output
     - 0.45, 0.60, 0.90 and 1.25 V, taps of the divider across ``vdd``
   * - pre_bias
     - output
     - one unit (0.25 uA at 27 C) sunk out of the preamplifier's ``bias`` pin
   * - dda_bias, hp_bias
     - output
     - 0.2 uA and 10 nA at 27 C into the DDA's and the core's ``ibias`` diodes
   * - vdd, vss
     - supply
     - 1.8 V and ground

Front end
---------

``eng_frontend`` joins the four cells: ``xpre`` (eng_preamp), ``xhp`` (eng_hpcore), ``xdda``
(eng_dda) and ``xbias`` (eng_bias). The preamplifier's outputs ``outp`` and ``outn`` drive the
core's coupling capacitors, the high-pass nodes ``hpp`` and ``hpn`` drive the DDA, and the bias
block gives every level and bias current. Nothing in it is ideal.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - electrode contacts, DC coupled to the input pair's gates
   * - ref
     - output
     - electrode reference, 0.45 V
   * - out
     - output
     - channel output, 0.90 V at rest, 0.40 to 1.40 V at full scale, into at most 2 pF
   * - mid
     - output
     - 0.90 V reference for the ADC driver, into at most 5 pF with the DDA's own load
   * - gain
     - input
     - 0 selects 40 dB, 1 selects 46 dB
   * - hpsel1, hpsel0
     - input
     - cut-off code, 0 lowest (40 Hz) to 3 highest (130 Hz)
   * - fast
     - input
     - 1 ties the high-pass nodes to ``hpref``
   * - vdd, vss
     - supply
     - 1.8 V and ground

Logic inputs take 1.8 V CMOS levels. The front end draws 11.73 uA at tt and 27 C, against 11.45 uA
summed from the cells' size reports and 12.0 uA in the plan's branch budgets, in test
bias-against-op of ``make test``.

Device tables
-------------

``quise/quise tables`` characterises pfet_01v8, nfet_01v8 and pfet_01v8_lvt at every corner of
the limits files (tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold and ff_hot), which gives 21 tables
in ``build/tables/DEVICE_CORNER.tsv``. Each table comes from one ngspice run of
``sweeps/fet_table.spice``, which loads the models once and holds one 6 um finger at each length
(0.5, 1, 2, 4, 8 and 16 um). The kit's models of these devices end at a length of 20.2 um. The
sweep starts at a VGS of 0 V, which at ff, 85 C is already above weak inversion for a 0.5 um
pfet_01v8_lvt (threshold 0.20 V), so its weak-inversion plateau cannot be found there and the DDA
takes its low-threshold load from 2 um up. The
runs go in parallel, one ngspice thread each, up to ``QUISE_JOBS`` at a time (the machine's core
count by default). ``make`` rebuilds them when one is missing or older than the deck, the tool or
the limits file. They are never committed.

Every device that the tool sizes is drawn from fingers of the tables' 6 um width, because the
noise and threshold of a narrower finger differ from the table's.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - l_um, vds_v, vgs_v
     - um, V
     - sweep point; |VGS| from 0 to 1.8 V in 10 mV steps, |VDS| from 0.1 to 1.3 V in 0.2 V steps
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
   * - gmb_id
     - 1/V
     - body transconductance over the drain current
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

The same command characterises the two poly resistors xhigh_po_1p41 and xhigh_po_0p35 at every
corner, in one run of ``sweeps/res_table.spice`` per corner, with 0.1 V across lengths from 2 to
2000 um. ``build/tables/RESISTOR_CORNER.tsv`` holds the resistance of each length, and the tool
fits a line of ohms per um and end resistance to it, refusing a fit that misses a row by more than
0.5 %.

Note that ngspice turns the kit's resistor body into a behavioural element, because its value
depends on the voltage across it. That element has no thermal noise and loses the body's
temperature coefficients, so ngspice shows an xhigh_po resistor that is flat over temperature
within 0.01 %. The tool therefore scales the body's part of each fitted line (the ohms per um) by
1 + tc1 (T - tnom) + tc2 (T - tnom)^2, with tc1, tc2 and tnom read from the kit's model of the
body (tc1 of -2.47e-3 per K at the nominal sheet resistance, tnom of 25 C). The resistor then
falls to 0.866 of its 27 C value at 85 C and rises to 1.122 at -20 C. The testbenches put the
same factor back and add the missing noise (see Preamplifier testbenches).

The table build was timed on 2026-12-22 with ``tclsh sweeps/time_tables.tcl``, which builds all
14 FET tables both ways into ``build/timing/``: as above, and with one ngspice process per length
(70 runs, each loading the models). That timing was taken with the earlier grid of five lengths
and two drain voltages. Nearly all of a run is the model load.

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

``quise/quise size eng_preamp`` sizes the pair as above and then the rest of the preamplifier from
the same targets and tables, in this order.

#. The currents are scaled to each corner as a beta multiplier would scale them. Its pfets run at
   the pair's current density and length, K = 8 apart, with an xhigh_po resistor. Only then does
   gm1 = I (gm/ID) follow 1 / R, so that G1 = gm1 R_L / 2 is a resistor ratio. At the pair's
   inversion coefficient of 0.004 the gm/ID of the kit's pfet barely follows 1 / T, so a current
   of n UT ln K / R would not hold G1 in its window. The tool solves the multiplier's current at
   each corner from the tables, where the difference of the two gate voltages equals I R.
#. The bias unit (M6, M9A, M9B and each unit of M5) is two 6 um fingers of 16 um length. The
   tail's VSD must exceed its saturation voltage by 0.1 V at every corner.
#. The sinks are searched over every table length from 8 um up and over units of one to four
   fingers. The smallest gate area wins whose sinks and R_L together meet the 2.0 uV squared
   share at every corner, and whose VDS keeps 0.1 V beyond the saturation voltage and the 25 mV
   output swing.
#. R_L is set at tt, so that gm1 (R_L / 2 in parallel with the output resistance) times the
   divider Cc / (Cc + C_node) of the next stage (20 pF and 1 pF) gives G1 = 20 dB. The
   preamplifier's own gain is therefore 20.4 dB.
#. The CMFB pair is one finger of 0.5 um length each, in weak inversion, so that its VSG leaves
   its tails about 0.3 V. RD is set so that the loop crosses unity at 1.5 times the pole of the
   sink gates with the lighter of the two loads, worst over the corners. Each output capacitor is
   12 equal MIM units of the widest plate (30 um) of the value in ``spec/eng_frontend.tcl``, sized
   from the kit's capacitance per area.

The sizing stops with a message when a branch current is not a whole number of units, when the
current of the tail and the CMFB exceeds 7.6 uA (the 5.5 uA branch budget at 85 C) at a corner,
when G1 leaves 20 dB +- 0.8 dB at a corner, when the load's noise exceeds its share at a corner,
or when the tail has no headroom.

The figures below were written by ``quise size eng_preamp`` to ``build/size/eng_preamp.tcl``
during ``.ci/run`` on a clean clone on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current at tt
   * - M5 (tail)
     - 20 units of 12 um by 16 um
     - 5.0 uA
   * - M6, M9A, M9B (bias diode, CMFB tails)
     - 12 um by 16 um
     - 0.25 uA each
   * - M7, M8 (CMFB pair)
     - 6 um by 0.5 um, each in its own n-well on its source
     - 0.25 uA each
   * - M3, M4 (sinks)
     - 10 units of 6 um by 8 um, gm/ID 21 /V
     - 2.5 uA each
   * - M12, M13 (CMFB diodes)
     - 6 um by 8 um
     - 0.25 uA each
   * - RL1, RL2
     - xhigh_po_1p41, 149.83 um, 220 kohm each
     -
   * - RS3, RS4
     - xhigh_po_5p73, 228 um, 80 kohm each
     -
   * - RS12, RS13
     - xhigh_po_1p41, 544.25 um, 800 kohm each
     -
   * - RD
     - xhigh_po_0p35, 322.87 um, 2.37 Mohm
     -
   * - CO1, CO2
     - cap_mim_m3_1, 12 units of 30 um by 21.97 um, 16.01 pF each
     -

.. list-table::
   :header-rows: 1

   * - Predicted at
     - G1 (dB)
     - input noise (uV squared)
     - of which sinks and R_L
     - tail and CMFB current (uA)
     - CMFB unity (kHz) and margin, lighter load
   * - tt
     - 20.00
     - 4.73
     - 1.25
     - 5.50
     - 33.2, 36.9 degrees
   * - worst corner
     - 20.17 (hot corners, ss_cold, ff_cold)
     - 4.79 (ss_hot)
     - 1.20 (hot corners)
     - 6.80 (ss_hot)
     - 38.2, 34.2 degrees (hot corners)

The tool's margin treats the whole gate capacitance of the sinks as the load of the pole, though
their degenerated sources bootstrap most of their Cgs. The loop testbench shows about 68 degrees
at tt (``make test``, test preamp-cmfb-against-tool).

Sizing the high-pass core
~~~~~~~~~~~~~~~~~~~~~~~~~

``quise/quise size eng_hpcore`` solves the core from the ``hp.*``, ``amp.*`` and ``switch.*``
entries of ``spec/eng_frontend.tcl``. ``hp.cutoff_hz`` pairs each ``hpsel`` code with its nominal
corner at tt and 27 C, and the tool stops with a message that names the entry when a code is not
0 to 3, is missing or given twice, or when the corners do not rise with the code.

The thesis gives R_PR as equation 4.34. With the well on the source, the conductance of a device
in weak inversion at zero VDS is I_F / UT rather than I_F / (n UT), so the tool codes

R_PR = (L_PR / W_PR) (W_P12 / L_P12) (D + 1) Rp / (n ln N)

with n read from the tables as the gate voltage step of MP1 and MP2 at their currents, divided by
UT ln N. The sky130 pfet's gm/ID in this region is about 20 /V, so n is 1.9 to 2.3 rather than the
1.3 of a textbook device, and it falls with temperature as UT rises. In the tool's prediction the
highest corner therefore moves by less than 4 % from -20 C to 85 C. The testbenches show about
9 % either way of tt.

The tool takes MPR as one 6 um finger of 16 um length and MP1 and MP2 at 8 um length, where the
tables show the current per um scaling as 1 / L within 0.3 %. It sets MP1's width so that its
current at the highest setting is ``hp.bias_na`` (35 nA) and solves Rp for each code. D is taken
as built, since MN3 with its drain on ``hpref`` carries some 8 % more than the diode MN1, and Rp
takes in the two switches of the selected path. The amplifier runs from ``ibias`` at a 10 nA tail,
MP0 rests at the gate voltage of the mirror, and CM sets the loop's unity gain at 3 kHz, well
below the poles of the large devices and of the ladder into the well of MP1 at the lowest setting.

The start-up is sized from the ``start.*`` entries. MSK is one unit of the amplifier's NMOS at
``start.sink_l_um`` (16 um), so it carries about half of MA6's current, and MSI is one 6 um finger
at ``start.inject_l_um`` (8 um). Each finger of MSA copies one finger of MP0. The tool gives MSA
the fewest fingers that meet two conditions at every corner. At the lowest setting, where MP0
carries the least, MSA's share must be ``start.margin`` (4) times MSK's current. At the highest
setting, where the testbenches run, MSA's drop in weak-inversion triode, UT ln(I_F / (I_F - I)),
must stay within ``start.rest_mv`` (0.5 mV), half of the 1 mV that the ``predict_hpcore`` bench
allows an inverter's on-device. The second condition sets the count, 11 of MP0's 12 fingers. The
tool stops when ``start.margin`` is 1 or less, when ``start.rest_mv`` is not between 0 and 1 mV,
or when MSA would need more fingers than MP0. MSK's current counts in the branch.

The sizing stops when, at any corner, the highest setting exceeds ``hp.corner_max_hz`` (220 Hz),
the gate of MP1 and MPR falls below ``hp.gate_min_v`` (0.25 V), the branch draws more than
``hp.current_ua`` (0.8 uA, counting the bias input), or the pseudo-resistors' noise exceeds
``hp.noise_uv2`` (1.5 uV squared at the input). The noise is 2 x 4kT f_hp (1/300 Hz - 1/5 kHz) /
(2 pi C G1^2), where C is Cc with the node and G1 = 10 is the gain from the pair gates to the
high-pass node, Cc divider included.

The figures below were written by ``quise/quise size eng_hpcore`` to ``build/size/eng_hpcore.tcl``
once the start-up was added. Apart from the start-up and the branch, which now carries MSK, they
are the figures of ``.ci/run`` on a clean clone on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current at tt, highest setting
   * - MP1, MP2
     - 39 fingers of 6 um by 8 um each
     - 34.6 nA and 346 nA
   * - MPRP, MPRN
     - 6 um by 16 um
     - 0.44 nA of I_F, 58.3 Mohm
   * - MN1, MN2, MN3
     - 1, 10 and 1 units of 6 um by 8 um
     - 34.6, 346 and 37.4 nA
   * - MA1, MA2 and MA3, MA4
     - 2 fingers of 6 um by 8 um each
     - 5 nA each
   * - MA5, MA6
     - 6 um by 8 um
     - 10 nA each
   * - MP0
     - 12 fingers of 6 um by 1 um
     - 418 nA
   * - MSA
     - 11 fingers of 6 um by 1 um
     - 5.7 nA, 0.39 mV from ``vdd``
   * - MSK
     - 6 um by 16 um
     - 5.7 nA
   * - MSI
     - 6 um by 8 um
     - off
   * - MS0 to MS5, MFP, MFN, inverters
     - 6 um by 0.5 um
     -
   * - RP0, RP1, RP2, RP3
     - xhigh_po_0p35 of 239.47, 97.19, 150.17 and 214.03 um (1.76, 0.71, 1.10 and 1.57 Mohm)
     -
   * - CCP, CCN
     - cap_mim_m3_1, 99.85 um square, 20 pF each
     -
   * - CM
     - cap_mim_m3_1, 58.25 um square, 6.8 pF
     -

.. list-table::
   :header-rows: 1

   * - Predicted at
     - corners of codes 0 to 3 (Hz)
     - n
     - gate of MPR (V)
     - branch (uA)
     - noise (uV squared)
   * - tt
     - 40, 60, 90, 130
     - 2.13
     - 0.469
     - 0.444
     - 1.02
   * - ss_cold
     - 41.0, 60.3, 88.5, 125.2
     - 2.32
     - 0.360
     - 0.363
     - 0.83
   * - tt_hot
     - 40.0, 60.0, 90.8, 132.4
     - 1.87
     - 0.578
     - 0.539
     - 1.24

The start-up's margin at the lowest setting is 19.9 to 20.7 over the corners, and MSA's drop at
the highest setting 0.36 to 0.46 mV.

Sizing the DDA
~~~~~~~~~~~~~~

``quise/quise size eng_dda`` solves the DDA from the ``dda.*`` entries of ``spec/eng_frontend.tcl``
in these steps.

1. The currents are whole units of ``dda.unit_ua`` (0.2 uA) mirrored from MD: five units for each
   tail and four for the output sink, 3.0 uA in all with the bias input at 27 C. They follow the
   stand-in beta multiplier's scale from corner to corner, and the sizing stops when the total
   exceeds ``dda.current_ua`` at 27 C or ``dda.hot_current_ua`` (4.1 uA, the branch at 85 C) at any
   corner.
2. For each table length from ``dda.pair_l_min_um`` up and each finger count, the pair device gets
   the shortest source resistor that holds gm / (1 + (gm + gmb) R) over the current at every
   corner at ``dda.gm_id_margin`` (5 %) under the 12 /V limit, with gm and gmb from the tables.
   ngspice reads the pairs some 2 % above the tables at the cold corners, where the body sits the
   resistor's drop below the source. Candidates whose gate capacitance
   (gm / 2 pi fT from the tables) exceeds ``dda.input_pf`` (0.5 pF of the 1 pF that G1's divider
   allows at each high-pass node) are dropped, and the rest are tried quietest first. A device's
   noise is its thermal and flicker noise over gm squared plus ((gm + gmb) / gm)^2 4kT R of its
   resistor, from 300 Hz to 5 kHz.
3. The load is the quietest low-threshold mirror that leaves both pairs their saturation voltage
   and ``dda.margin_v`` (0.1 V) at every corner. The output device has the load's length and
   current density, so that ``y`` rests where ``x`` does.
4. The string's total is the full-scale swing (0.5 V) over ``dda.divider_share`` (a fifth) of the
   output sink's current. RT takes 9/10 of it, RM and RBT 1/20 each.
5. The Miller capacitor is sized for a GBW of 260 kHz at the 40 dB setting at every corner, with
   the MIM 12 % high and the resistors 18 % high, which no corner of the limits file varies. High
   resistors lower the beta multiplier's current and raise the source resistors, so they divide
   the effective gm by their spread. GBW is read as the bench reads it, the loop's crossover times
   G2. Below the second pole the first stage drives Cc (1 + 1 / A2) + C_gate / A2 plus a small
   term for the load, because MO's gain A2 of some 20 is finite, and the second pole (MO into its
   load and Cc in series with its gate) and the right-half-plane zero (gm_MO / Cc) bend the
   integrator near the crossover. The margin of each setting is 90
   degrees less their phase at the crossover and must reach 60 degrees with the passives nominal
   and low.
6. The loop gain at 1 kHz must stay above ``dda.loop_gain`` (25) at both settings with the passives
   nominal, and at the 40 dB setting, where the GBW is held, with them high. The open-loop gain is
   that of the first stage into the mirror's output, where each pair device adds
   gds / (1 + (gm + gmb) R), times that of MO into its own and the sink's conductance and the
   string. A pair candidate that falls short is passed over for the next quietest. At the 46 dB
   setting with the passives high the tool predicts 27.3 to 29.1 dB (23 to 29), because the
   open-loop gain of some 58 dB limits it there, and no candidate within the node's share reaches
   25 at every corner.
7. The output stage must swing from 0.40 to 1.40 V with 0.1 V to spare at every corner, with the
   string's full-scale current added to the output device at the top.
8. The noise at the DDA's input is that of the four pair devices and their resistors, the load's
   drain noise over the effective gm, and 4kT of RT in parallel with RM and RBT. Referred to the
   front end's input through G1 = 10 it must stay within ``dda.noise_uv2`` (3.6 uV squared).

The figures below were written by ``quise size eng_dda`` to ``build/size/eng_dda.tcl`` during
``.ci/run`` on a clean clone on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current at tt
   * - MA1, MA2, MB1, MB2
     - 10 fingers of 6 um by 2 um, gm/ID 24.4 /V alone and 10.5 /V with the resistors (11.4 /V at
       tt_cold), 0.48 pF of gate
     - 0.5 uA each
   * - RA1, RA2, RB1, RB2
     - xhigh_po_1p41, 58.34 um, 85.8 kohm each
     -
   * - MTA, MTB, MS, MD
     - 5, 5, 4 and 1 units of 6 um by 8 um
     - 1.0, 1.0, 0.8 and 0.2 uA
   * - ML1, ML2
     - pfet_01v8_lvt, 5 fingers of 6 um by 16 um
     - 1.0 uA each
   * - MO
     - pfet_01v8_lvt, 4 fingers of 6 um by 16 um
     - 0.8 uA
   * - MG10, MG20, MCON
     - pfet_01v8_lvt, 6 um by 2 um
     -
   * - MCOFF, MGIN, MGIP
     - 6 um by 2 um
     -
   * - RT, RM, RBT
     - xhigh_po_1p41 of 1913.47, 106.28 and 106.28 um (2.81 Mohm, 156 kohm, 156 kohm)
     -
   * - CC1, CC2
     - cap_mim_m3_1, 22.84 um square, 1.06 pF each
     -

.. list-table::
   :header-rows: 1

   * - Predicted at
     - GBW at 40 and 46 dB (kHz)
     - margin at 40 and 46 dB (degrees)
     - noise at the front end's input (uV squared)
     - current (uA)
   * - tt
     - 357, 669
     - 79.5, 76.2
     - 2.52
     - 3.00
   * - worst corner
     - 342, 643 (ff_cold)
     - 78.1, 74.4 (ff_hot)
     - 2.84 (ss_hot)
     - 3.71 (hot corners)

With the passives high the tool predicts a GBW of 260 kHz at ff_cold and a loop gain at 1 kHz of
28.1 dB (25.4) at the 40 dB setting, and with them low a margin of 72.7 degrees at 46 dB at
ff_hot.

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

The ``predict_preamp`` bench runs the same comparison on the preamplifier's extracted netlist,
with the testbench fixture below, for all twelve devices. The tool refers each device's noise to the input
through gm1, with none of it for the devices of the common-mode path (M5, M6, M9A, M9B, M7, M8,
M12 and M13) and the sinks' divided by (1 + n gm R)^2. The kit resistors are noiseless in ngspice,
so both sides of this comparison leave them out.

The ``predict_hpcore`` bench runs the comparison on the high-pass core's schematic for all 35
devices. Devices in saturation are compared by gm. The pseudo-resistors and the ladder and fast
switches rest at zero VDS, so each that conducts is compared by its conductance at zero VDS
against ngspice's gds. The tool gives that as I_F / UT in weak inversion and as 2 I / VDS - gds
at the tables' lowest VDS in strong inversion. A switch or inverter device that the size report
has off must carry less than 1 nA. An inverter's device that is on is judged by its output
sitting within 1 mV of its rail rather than by its conductance, because the kit's gds of a
strongly inverted FET at exactly zero VDS runs some 10 to 15 % above the slope of its first
0.1 V. The start-up's MSA, which holds ``awake`` within 1 mV of ``vdd``, is judged in the same
way, and MSI, which is off, by its current. MSK sits some 1.8 V from its source, above the
tables' highest VDS of 1.3 V, and is looked up at 1.3 V, because the gm/ID of a saturated device
hardly moves with VDS there. A device below the tables' lowest VDS still fails. The bench's noise
figure compares the tool's pseudo-resistor noise with 4kT gds of each MPR through its node, as
the noise testbench below works it out.

The ``predict_dda`` bench runs the comparison on the DDA's schematic for all 17 devices, at the
40 dB setting. The tool refers each device's noise to the input through the mean effective gm of
the four input devices, gm / (1 + n gm R) as for the preamplifier's sinks, with none of it for the
tails, MD, MO and MS. With the slope factor n of 1.42 in place of (gm + gmb) / gm of 1.25, that gm
runs some 6 % under the size report's, so the bench refers the devices' noise a little high. The
tap and Miller switches are 2 um long, so that their conductance at zero VDS, which the bench
compares, stays within 3 % of the tables' at every corner. With 0.5 um switches MCON's error
reached 9.9 % at ff_hot.

Preamplifier testbenches
------------------------

``benches/preamp.tcl BENCH`` runs one testbench of the preamplifier (``op``, ``ac``, ``noise``,
``thd`` or ``cmfb``) on the netlist that ``signoff`` hands it, and prints its figures as
``name = value``. Each deck in ``benches/preamp_BENCH.spice`` includes the fixture
``benches/preamp_fixture.spice``, which the bench fills from the size report.

The fixture loads each output as the next stage will. With ``fast`` asserted, which every bench
uses, the 20 pF coupling capacitor sits on a 1.25 V source for ``hpref``. While recording, which
the cmfb bench runs as well, the capacitor sits on a high-pass node with 1 pF to ground and the
pseudo-resistor of the highest cut-off setting (58 Mohm) to ``hpref``. The inputs sit at ``ref``
(0.45 V) with a differential drive, a common-mode drive and an offset source. ``cmref`` is an ideal
0.60 V source. The bias current comes from a beta multiplier of kit devices, sized by the tool as
in the sizing above, which stands in for the bias block and has a supply of its own, so that the
cell's supply current is read apart.

Before a deck runs, the bench copies the cells and the fixture and scales the length of every
xhigh_po instance by its body's temperature factor at the run's temperature (``SIGNOFF_TEMP``),
relative to the kit's tnom. This puts back the temperature coefficient that ngspice drops. The
model's 0.06 um length offset is scaled with the rest, which moves each resistor here by less than
0.01 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - op
     - operating point, and ac at 1 kHz
     - ``supply_ua``, ``branch_ua`` (tail and CMFB), ``out_cm_v``, ``offset_mv`` at the output and
       ``input_offset_mv`` referred through the gain, ``tail_vsd_v``, ``tail_headroom_v``,
       ``sink_vds_v`` and ``sink_headroom_v`` (worse sink, VDS less VDSAT and the 25 mV swing),
       ``cmfb_tail_vsd_v``
   * - ac
     - ac, differential then common-mode drive
     - ``gain_db`` at 1 kHz at the outputs, ``g1_db`` with the Cc divider, ``cmrr_db`` at 1 kHz,
       ``upper_hz``
   * - noise
     - noise from 300 Hz to 5 kHz
     - ``noise_uv2`` at the input, ``pair_noise_uv2``, ``load_noise_uv2`` (all but the pair),
       ``fet_noise_uv2`` (devices alone)
   * - thd
     - transient of 12 ms with a 1 us step
     - ``thd_pct`` at 5 mV peak and 1 kHz, ``thd_offset_pct`` with a 3 mV electrode offset
   * - cmfb
     - ac with the CMFB loop broken at the gate of M7, recording and with ``fast``
     - ``cmfb_unity_hz``, ``cmfb_margin_deg``, ``cmfb_gain_db`` at 10 Hz of the state with the
       smaller margin, and each state's own with ``_record`` or ``_fast`` added

The noise bench integrates the input-referred spectrum itself, because ngspice's own integral turns
to nan for a source that the symmetry keeps out of the differential output. It also puts back the
thermal noise of the kit resistors. For each one it measures a replica of the same size at the
same corner and places a plain ngspice resistor of that value in a loop of its own, whose noise
current an F-source copies across the kit resistor.

The thd bench steps the offset in halfway through, so that both figures share one operating
point, and measures each over four whole periods with ``quise::measure::thd`` (``quise/measure.tcl``),
which resamples the record and sums harmonics 2 to 10. The cmfb bench copies the netlist, moves the
gate of M7 to a node fed from ``cm`` through 1 GH and from an added port through 1 F, and reads
the loop gain as -v(cm) / v(gate).

Every bench starts the operating point from the sized voltages with ``.nodeset``. From a poor
first guess ngspice can settle at a point where a sink's source sits near 1e8 V, because the kit's
resistor body grows with the voltage across it. Each of the five benches also fails when an output
sits more than 0.2 V from 0.60 V, so that no figure comes from such a point.

High-pass core testbenches
--------------------------

``tclsh benches/hpcore.tcl BENCH`` runs one testbench of the high-pass core (``op``, ``ac``,
``noise`` or ``thd``) on the netlist that ``signoff`` hands it. Each deck includes the fixture
``benches/hpcore_fixture.spice``. The inputs are ideal sources at the preamplifier's 0.60 V
output level with a differential drive, ``hpref`` is an ideal 1.25 V source, each high-pass node
has 1 pF to ground for the DDA's input, and the logic inputs sit at 0 or 1.8 V. The bias input
sinks 10 nA times the stand-in multiplier's predicted scale at the run's corner, from a supply of
its own. Every bench runs at the highest setting, except the ac bench, which runs all four, and
the rest bench, which runs at the lowest. As for
the preamplifier, the xhigh_po lengths are scaled for the run's temperature.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - op
     - operating point, then a 10 mV step of ``hpref`` at the highest and at the lowest setting.
       ``s1`` and ``vbp`` carry only what the netlist gives them, which after extraction is the
       well of MP1 and the wiring
     - ``supply_ua`` (the cell and its bias input), ``gate_v``, ``mp1_na``, ``mp2_na``,
       ``mn3_na``, ``amp_na``, ``start_na`` (MSK), ``inject_pa`` and ``inject_pct`` (MSI, and its
       share of MP1's current), ``awake_v``, ``source_error_mv``, ``rp_v``, ``rest_mv`` (the node
       farther from ``hpref``), ``overshoot_pct`` (the worse setting)
   * - ac
     - ac from 1 Hz to 1 MHz at 100 points a decade, at each code
     - ``hp_0_hz`` to ``hp_3_hz``, ``hp_corner_hz`` (the highest), ``step_ratio`` (the smallest
       ratio of a code's corner to the one below), ``step_1_error_pct`` to ``step_3_error_pct``
       (each code's corner over the one below, against the ratio of their nominal corners, 60/40,
       90/60 and 130/90), ``step_error_pct`` (the largest in magnitude), ``divider_db`` (the
       passband at 1 MHz)
   * - noise
     - noise, then ac with a test current into each node, from 300 Hz to 5 kHz
     - ``noise_uv2`` (4kT gds of each MPR through its node's transimpedance, over G1^2),
       ``kit_noise_uv2`` (ngspice's own), ``pseudo_resistor_mohm``
   * - thd
     - transient of 14 ms with a 1 us step, 25 mV peak on each input at 1 kHz, twice
     - ``thd_pct`` with each MPR replaced by the weak-inversion law, ``kit_thd_pct`` with the
       kit's device
   * - rest
     - operating point at the lowest setting with ``fast`` low, printed to twelve digits
     - ``hpp_rest_mv`` and ``hpn_rest_mv`` (each node less ``hpref``), ``rest_mv`` (the farther
       node), ``rest_offset_mv`` (``hpp`` less ``hpn``, the offset at the DDA's input)

The op bench fails when MSI carries more than 1 % of MP1's current, because a start-up that
still drives ``n1`` moves the bias that every other figure depends on.

The rest bench holds the high-pass nodes, which only the pseudo-resistors tie to ``hpref``. It runs
at the lowest setting, where they are largest, about 190 Mohm, so a leak of 50 pA into a node moves
it about 10 mV. The extracted netlist gives each diffusion on ``hpp`` and ``hpn`` its drawn area
and perimeter, and the kit's junction model leaks through them, most at 85 C, so ``hpcore_rest``
is held at ff_hot and ss_hot. The schematic gives the devices no diffusion. Note that both channel
ends of MPRP and MPRN and of the fast switches sit in the well on ``hpref``, at almost no bias
across their junctions, so these junctions carry almost no current and the nodes rest within a
few nanovolts of ``hpref`` (``doc/hpcore_report.rst``). The row guards against a path that the
layout adds.

The corner of each setting is measured by ``quise::measure::hp_corner``. It takes the response at
the top of the sweep as the passband and finds the highest frequency where the response is 3 dB
below it, interpolating in log frequency and dB. A response that never falls 3 dB fails. A node
tied to ``hpref`` rises all the way to the top of the sweep and reads as a corner just below
1 MHz.

The pseudo-resistor's channel sits at equilibrium at zero VDS, so its noise is 4kT gds. The kit's
model gives about 0.7 of that, so the noise bench holds the 4kT gds figure and prints the kit's
beside it. In the same way, the kit's pfet near zero VDS is more linear than a device in weak
inversion with its well on the source, whose current is G0 UT (exp(v / UT) - 1). The thd bench
therefore runs a second time with each MPR replaced by a B-source of that law, with the
conductance that the kit gives it, and holds that figure. It is three to five times the kit's.

Each bench fails when a high-pass node is more than 0.1 V from ``hpref``, when the gate of MPR is
within 0.3 V of ``hpref`` (the bias loop then carries no current) or when ``s1`` is more than
20 mV from ``hpref``. In ngspice's hspice mode, which sign-off uses, some mismatch samples
otherwise settled with ``s1`` near 4 V and ``vbp`` below ground. The fixture therefore starts the
loop from the sized voltages and lowers gmin to 1e-14 S, which brought all 47 runs of the ac bench
to the intended point.

``make check-hpcore`` runs the ac bench at tt on the built netlist with the kit's own tt corner
and fails when the highest corner is over ``hp.corner_max_hz``, or when a setting's corner over
the one below is more than ``hp.step_tolerance_pct`` (5 %) off the ratio of their nominal corners,
naming the step. The planted fault ``short_ladder_section`` draws the ladder section RP1 at 0.6 of
its length in the netlist writer, which moves the corners of codes 1 and 2, and this check must
catch it with the message "off its nominal ratio". ``shorted_pseudo_resistor`` ties the drain of
each MPR to its source, which this check catches too and the front end's ``hp_corner_hz`` row
must fail in sign-off.


DDA testbenches
---------------

``tclsh benches/dda.tcl BENCH`` runs one testbench of the DDA (``op``, ``loop``, ``ac``, ``thd``,
``noise`` or ``step``) on the netlist that ``signoff`` hands it. Each deck includes the fixture
``benches/dda_fixture.spice``. The high-pass nodes are ideal sources at 1.25 V with a differential
drive, ``mid`` is an ideal 0.90 V source, ``out`` is loaded with 2 pF for the ADC driver's input,
and the bias input sinks 0.2 uA times the stand-in multiplier's predicted scale at the run's corner,
from a supply of its own. The benches run at the 40 dB setting unless their figures name a gain
level (``_0`` for 40 dB, ``_1`` for 46 dB). As for the other cells, the xhigh_po lengths are scaled
for the run's temperature, and every bench fails when ``out`` sits more than 0.2 V from ``mid``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - op
     - operating point
     - ``supply_ua`` (the cell and its bias input), ``out_offset_mv`` (the distance of ``out`` from
       ``mid``), ``out_rest_mv`` (signed), ``tail_a_headroom_v`` and ``tail_b_headroom_v`` (VDS less
       VDSAT of each tail), ``pair_headroom_v`` (the worst input device), branch currents
   * - loop
     - ac from 10 Hz to 100 MHz at both settings, the loop broken at the gate of MB1
     - ``margin_deg`` (the worse setting), ``margin_0_deg``, ``margin_1_deg``, ``gbw_0_hz`` and
       ``gbw_1_hz`` (crossover over the measured feedback factor), ``unity_ratio`` (crossover at
       46 dB over that at 40 dB), ``margin_spread_deg``, ``loop_1k_0_db`` and ``loop_1k_1_db``
   * - ac
     - closed-loop ac from 10 Hz to 10 MHz at both settings
     - ``g2_0_db`` and ``g2_1_db`` at 1 kHz, ``lp_0_hz``, ``lp_1_hz`` and ``lp_corner_hz`` (the
       lower), ``peaking_db``
   * - thd
     - transient of 5 ms with a 1 us step at each setting, driven to 0.5 V peak at ``out``
     - ``thd_0_pct`` (50 mV peak in), ``thd_1_pct`` (25 mV peak in), ``thd_pct`` (the worse)
   * - noise
     - noise from 300 Hz to 5 kHz at the 40 dB setting
     - ``noise_uv2`` referred to the front end's input through G1 = 10, ``input_noise_uv2`` at the
       DDA's input, ``fet_noise_uv2`` and ``resistor_noise_uv2``
   * - step
     - transient of 500 us with a 10 ns step, ``gain`` written to 1 at 100 us and to 0 at 300 us
       with 1 ns edges
     - ``gain_settle_us`` (the slower write), ``settle_up_us``, ``settle_down_us``, ``kick_low_v``,
       ``kick_high_v``

The loop bench copies the netlist, moves the gate of MB1 to a node fed from ``fb`` through 1 GH
and from an added port through 1 F, and reads the loop gain as -v(fb) / v(gate) with the
differential drive at rest. The thd bench drives ``out`` to full scale at both settings, so the
46 dB setting gets half the input of the 40 dB one. The noise bench puts back the kit resistors'
thermal noise as the preamplifier's does.


Front end testbenches
---------------------

``tclsh benches/frontend.tcl BENCH`` runs one testbench of the whole front end ``eng_frontend``
(``op``, ``ac``, ``noise``, ``thd`` or ``dr``) on the netlist that ``signoff`` hands it, which must
hold every subcircuit of the front end. The bench refuses a netlist whose ``eng_frontend`` ports
are not in the order below, because it connects them by position.

.. list-table::
   :header-rows: 1

   * - Port
     - Bench connection
   * - ``inp``, ``inn``
     - the differential drive about ``v(ref)``, the cell's own reference output
   * - ``ref``, ``mid``
     - none, printed by the op bench
   * - ``out``
     - 2 pF to ground, the ``load_pf`` of the DDA size report
   * - ``gain``, ``hpsel1``, ``hpsel0``
     - 0 V or 1.8 V for the setting under test
   * - ``fast``
     - 0 V
   * - ``vdd``, ``vss``
     - ``vdut`` at the corner's supply, which feeds nothing else, and ground

The decks share the signal chain's fixture ``benches/chain_fixture.spice``, so the logic levels,
the input drive, the load, the gmin of 1e-14 S and the start of each cell from its sized levels
are the same as in ``make chain``. The front end's own part, ``benches/frontend_cells.spice``,
holds only its supply and the cell. As in the other benches, the xhigh_po lengths are scaled for
the run's temperature, the kit resistors' thermal noise is put back, and every setting is checked
for a false operating point in the preamplifier, the high-pass core and the DDA before its figures
are taken.

``signoff`` runs ngspice in its HSPICE mode, where the body of each xhigh_po resistor takes the
kit's voltage coefficient. That resistance turns negative some hundreds of volts across a long
resistor, and an operating point solved from the nodesets can settle on a false point there. In
the sign-off runs of this bench such points had the DDA's feedback taps near 5 kV (a mismatch
sample at tt), the ladder's taps near -40 kV (ff_hot), or every tap of the divider some 30 % low
with all nodes inside the rails (a mismatch sample at tt, where gmin and source stepping settled
on the same point). Every bench therefore starts each node between kit resistors from its sized
level, solves each ac setting in an ngspice run of its own, and tests the point it finds: where
``out`` lies more than 0.1 V from ``mid``, either preamplifier output more than 0.1 V from
``cmref``, either high-pass node more than 0.1 V from ``hpref``, or ``s1`` more than 20 mV from
it, the deck powers the front end up in a transient of 3 ms from a zero state and solves again from
its end. The false points above all gave way to the true one so.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - op
     - operating point at the 40 dB and highest cut-off settings
     - ``supply_ua`` (the current of ``vdut``), ``ref_v``, ``cmref_v``, ``mid_v``, ``hpref_v``,
       ``out_v``, ``gate_v`` (the gate of MPR), the bias input currents ``pre_bias_ua``,
       ``hp_bias_na`` and ``dda_bias_ua``, and ``bias_NAME_ua`` for each branch of the bias cell
   * - ac
     - ac from 1 Hz to 1 MHz at 100 points a decade at both gain settings with the highest cut-off
       and at the other cut-offs with 40 dB, then common-mode and supply drive at 1 kHz
     - ``gain_db`` (40 dB setting, 1 kHz), ``hp_corner_hz`` (the highest), ``step_ratio``,
       ``lp_corner_hz`` (the lower of both gains), ``cmrr_db``, ``psrr_db``, and the figures of each
       setting (``gain_0_db``, ``lp_1_hz``, ``hp_2_hz`` and so on)
   * - noise
     - noise from 300 Hz to 5 kHz, inputs at ``ref``, 40 dB, highest cut-off
     - ``noise_uvrms``, ``fet_noise_uvrms`` (devices alone), ``resistor_noise_uv2``
   * - thd
     - transient of 5 ms with a 2 us step at each gain setting, highest cut-off
     - ``thd_0_pct`` (5 mV peak), ``thd_1_pct`` (2.5 mV peak), ``thd_pct`` (the worse)
   * - dr
     - the noise bench, then transients at 40 dB and the highest cut-off
     - ``dynamic_range_db``, ``limit_input_mvpk`` and ``limit_input_mvrms`` (the input at 1 % THD),
       ``noise_uvrms``

The corners are measured as in the signal chain, 3 dB under the level at 1 kHz. A corner that the
sweep does not hold is printed as the end of the sweep that fails its row, the top (1 MHz) for a
lower corner and the bottom (1 Hz) for an upper corner, and the bench says so. The four lower
corners must rise with the code. When one does not lie above the corner of the code below it,
``hp_corner_hz`` is printed as the top of the sweep. ``step_ratio`` is the least ratio of a code's
corner to the one below. ``cmrr_db`` and ``psrr_db`` are the differential gain at 1 kHz over the
gain from a 1 V common-mode drive of both inputs and from a 1 V ac source on ``vdut``.

The thd bench runs both gain settings at the same output, 0.5 V peak, so the 46 dB setting gets
2.5 mV. With the full 5 mV it would drive ``out`` to 1 V peak, past its range, and in a stand-in
run at tt it read 4.7 %. Each transient lasts five periods of 1 kHz, and the THD is taken over the
last two with ``quise::measure::thd``. So few periods suffice because the sine starts at minus the
phase that the high-pass nodes have at 1 kHz, which the bench measures with an ac point just
before. The nodes' steady response then passes through their rest level at the start, and the
slow transient of the high-pass corner is hardly excited. Against records of 16 ms started at zero
phase, with the THD over the last four periods, this read 0.0 % to 5.5 % high at tt, ss_cold and
ff_hot in ``signoff sim`` runs of the thd bench on a stand-in front end whose bias cell was made of
ideal sources.

The dr bench searches for the input at 1 % THD with a fixed count of transients. A first deck
runs five amplitudes, from 5 mV peak up by a factor of 1.25 each. A second deck runs three
amplitudes evenly spaced in log amplitude inside the pair that brackets 1 %, and the input is
interpolated in log amplitude and log THD between the two points around 1 %. The bench fails when
the THD is already over 1 % at 5 mV or never passes it. The dynamic range is the rms input at 1 %
over the rms input noise.

The bias cell's size report, ``build/size/eng_bias.tcl``, must give two lists beside its ports
and resistors.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - ``branches``
     - devices of the bias cell (each with its ``NAME.type``) whose drain current the op bench
       prints as ``bias_NAME_ua``, for example the beta multiplier's
   * - ``starts``
     - pairs of a net inside the bias cell and the voltage its operating point starts from

Either list may be empty. A device current is read with an ``@m`` probe, which needs the
schematic's device names. A device that the netlist does not hold under its cell is left out of
the op figures, and the bench names it.

Note that the ac response of the high-pass nodes depends on the sign of the pseudo-resistors'
VDS, which rests at some 1e-10 V and is set by rounding in the operating point. In a run at tt, a
current of 1e-16 A into both high-pass nodes moved their level at 1 kHz between two values 0.7 %
apart, one for each sign of the current. The step grows from the lower corner upward, as a change
of the nodes' capacitance would, so the passband gain and the lower corner move together, by up to
0.06 dB and 0.7 %. Two decks that differ in nothing the circuit sees, such as an unused source, can
therefore read apart by that much. The limits are far from this step.

Start-up testbench
------------------

``tclsh benches/startup.tcl`` powers the whole front end (``eng_frontend``) up from nothing at the
corner that ``signoff`` hands it. In one run ``vdd`` ramps from 0 V to the corner's supply in
10 us, and in a second run in 1 ms. Both start from a zero state (``uic``), so no operating point
is solved first. ``fast`` rises with the supply and is released 2 ms after the end of the ramp, as
the channel's logic will do at power-up, so the high-pass nodes start on ``hpref``. Each run then
goes on for 20 ms. ``gain``, ``hpsel1`` and ``hpsel0`` are held at 0 V (code 0 is the lowest
cut-off setting), both electrode inputs are tied to ``ref``, and ``out`` is loaded with 2 pF. The
decks include ``benches/startup_fixture.spice``, and the xhigh_po lengths are scaled for the run's
temperature as in the other benches.

A third deck solves the operating point of the same netlist at the same corner, with every cell
started from its sized voltages by ``.nodeset``. It is the reference for the currents and for
``mid`` at the end of each ramp. The bench refuses a reference in which the multiplier carries less
than half or more than twice the corner's unit current, the gate of MP1 sits within 0.3 V of
``hpref``, ``s1`` sits more than 20 mV from ``hpref``, or ``out`` more than 50 mV from ``mid``,
because a ratio to a dead or false reference would pass a dead start.

Every deck runs at a gmin of 1e-15 S. At ngspice's default of 1e-12 S the gmin across MP1's
junctions wakes the dead pseudo-resistor bias by itself. In a hand run of the 10 us ramp at tt with
gmin at 1e-12 S, MP1 reached its operating current between 10 and 20 ms with no start-up circuit.
The time step is held to 2 us. With 20 us steps, ngspice's HSPICE mode, which ``signoff`` runs,
carried the mid follower at tt_cold onto a false state in a hand run, with ``mid`` at -0.72 V and inner nodes
above ``vdd``, which a run with 5 us steps did not reach. The bench holds ``out`` against the
reference's ``mid``, so such a state fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``op_multiplier_na``, ``op_pr_bias_na``, ``op_out_v``
     - drain current of MNB and of MP1, and ``out``, at the reference operating point
   * - ``multiplier_na_R``, ``pr_bias_na_R``, ``out_v_R``
     - the same at the end of ramp R (``10us`` or ``1ms``)
   * - ``multiplier_ratio_R``, ``pr_bias_ratio_R``
     - each current at the end of the ramp over its reference
   * - ``out_offset_mv_R``
     - distance of ``out`` at the end of the ramp from ``mid`` at the reference
   * - ``hp_rest_mv_R``
     - distance of the farther high-pass node from ``hpref`` at the end of the ramp
   * - ``multiplier_settle_us_R``, ``pr_bias_settle_us_R``
     - time from the end of the ramp until the current stays within 1 % of its final value
   * - ``out_settle_us_R``, ``hp_settle_ms_R``
     - time from the end of the ramp until ``out``, or the slower high-pass node, stays within 5 mV
       of its final value
   * - ``points_R``, ``cpu_s_R``
     - accepted time points and CPU seconds of the transient
   * - the same names without ``_R``
     - the worse ramp, with ``_min`` and ``_max`` for the ratios

``startup::settle_time`` finds the last point of a record that lies outside the band about the
record's final value and interpolates the crossing into the band between it and the next point.
A record that is inside the band when the ramp ends gives 0.

The goals hold the figures of the worse ramp at every corner: each current within 0.98 to 1.02 of
its reference, ``out`` and both high-pass nodes within 10 mV, the currents and ``out`` settled
within 5000 us of the end of the ramp and the high-pass nodes within 5 ms. With the high-pass
core's start-up circuit removed, the pseudo-resistor bias stayed dead at tt and the cold corners
for a whole run of 300 ms with ``fast`` low, and woke through leakage only after 29 to 56 ms at the
hot corners, so its ratio and settling goals fail without it.

The figures below come from ``signoff sim signoff/eng_frontend.toml startup --schematic --corner C``
at each corner on the built netlists. Every ratio was 1.000, ``out`` ended within 0.48 mV of
``mid`` and the high-pass nodes within 0.002 mV of ``hpref``. Each ramp took about 11,100 time
points and 15 to 19 s of CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - Multiplier settling (us)
     - MP1 settling (us)
     - ``out`` settling (us)
     - High-pass settling (ms)
   * - tt
     - 41
     - 461
     - 88
     - 0.21
   * - tt_cold
     - 329
     - 903
     - 386
     - 0.53
   * - tt_hot
     - 8
     - 256
     - 42
     - 0.15
   * - ss_cold
     - 462
     - 1048
     - 520
     - 0.86
   * - ss_hot
     - 11
     - 292
     - 44
     - 0.16
   * - ff_cold
     - 235
     - 752
     - 292
     - 0.56
   * - ff_hot
     - 7
     - 289
     - 39
     - 0.15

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

``make layout`` then draws ``build/mag/eng_preamp.mag`` with ``layout/eng_preamp.tcl`` from
``build/size/eng_preamp.tcl``, with the pair cell placed whole at the west edge. Every device comes
from Magic's own generators, and the generator refuses a size report that is missing, garbled or
short of a key, naming the file. The cell is built from the procedures of ``layout/lib.tcl``:

.. list-table::
   :header-rows: 1

   * - Procedure
     - Draws
   * - ``transistor_row``
     - equal single-finger units in a given order with a dummy at each end, each gate, source and
       drain tied to a metal-2 track that runs west to a routing channel. A track plan shared by
       rows side by side gives each net of a level one height, and gate nets beyond the two gate
       bars ride on tracks stacked above and below the row, reached by a metal-1 riser
   * - ``resistor_segments``, ``resistor_group``
     - an xhigh_po resistor split into equal segments of at most 30 um, joined in series as a
       serpentine, matched resistors interleaved segment by segment, with a shorted dummy segment
       at each end of the group
   * - ``mim_array``
     - equal MIM units in a plan of rows, the bottom plates joined as one metal-3 sheet and the top
       plates of each net joined on metal 4 and brought to the array's west or east edge
   * - ``tap_strip``, ``tap_ring``, ``via``, ``segment``, ``port_label``
     - taps, vias and wires on the kit's widths and spacings, and the ports

The inputs ``inp`` and ``inn`` are labelled on the pair's trunks at the west edge. East of the
pair, a channel of metal-3 trunks, one for each net, carries every connection between the parts,
and each part's tracks end at their own trunk. The field east of the channel holds, from south to
north:

* the sinks row: M3 and M4 interleaved ABBA west of the CMFB diodes M12 and M13 and mirrored to
  the east, so both share one centroid, with a dummy at each end, inside a p-tap ring on ``vss``;
* the resistor band: the R_L halves RL1 and RL2, the degeneration resistors RS3 and RS4 and
  RS12 and RS13, each pair interleaved ABBA in an even count of segments so that both halves
  share one centroid, and RD, every group with a dummy segment at each end;
* the tail mirror in two rows of one n-well: M5 on both sides, M9A, M6 and M9B in the middle of
  the south row, so the two CMFB sources share one centroid and the same neighbours, and three
  dummies in the middle of the north row, with a dummy at each row end, inside an n-tap ring on
  ``vdd`` with a tap strip between the rows;
* M8 and M7, each between two dummies in an n-well of its own source (``sb`` and ``sa``).

CO1 and CO2 are 12 units each in a plan of four rows of six over the field: CO2 (``outp``) in the
south two rows and CO1 (``outn``) in the north two, symmetric about the array's axis. Their
bottom plates sit on ``vss`` over the devices below, which are wired on metal 1 and metal 2 only.
The array does not cover the whole field, so some devices of the matched groups lie under it and
some do not, and the gaps between its units fall unevenly over them (review row 34).
The outputs are labelled on the top plates of the east column, opposite the inputs. ``cmref``,
``bias``, ``vdd`` and ``vss`` are labelled at the north end of their trunks.

``make layout`` also draws ``build/mag/eng_hpcore.mag`` with ``layout/eng_hpcore.tcl`` from
``build/size/eng_hpcore.tcl``. A channel of metal-3 trunks runs along the west edge, and the
devices lie east of it in bands of rows, from south to north:

* the five inverters, their PMOS in an n-well on ``vdd`` and their NMOS in a p-tap ring beside it,
  at the south edge, away from the high-pass nodes, with their own supply tracks to the trunks;
* the switch tree MS0 to MS5 in an n-well on ``vbp``;
* the ladder RP0 to RP3 as one xhigh_po serpentine from ``s1`` to ``t3``, with a dummy segment at
  each end and the taps ``t0``, ``t1`` and ``t2`` on lanes below and above it;
* the NMOS mirror, MN2 on both sides of MN1 and MN3, with MA1 and MA2 (ABBA), MA5 and MA6 in the
  row above it, MSK beside it, and the amplifier's PMOS (MA3, MA4, MSI, MP0 and MSA) in an n-well
  on ``vdd``;
* MP1 in an n-well on ``s1`` at the west, MP2 in an n-well on ``vbp`` at the east, each in four
  rows between dummies, and between them one n-well on ``hpref`` that holds MPRP and MPRN side by
  side between dummies and the fast switches MFP and MFN below them.

Blocks side by side share the heights of their tracks, so the tracks of an eastern block run west
over the western ones. The ladder is cut into segments of one length, the longest that gives every
section a whole number of segments within 0.5 % of its sized length, because LVS merges the
segments of a section and allows 1 %.

The coupling capacitors cover the field as four rows of six units, CCP in the south and north rows
and CCN in the two middle rows, so both share one centroid, and each row ends in a dummy unit whose
plates are tied together. Each capacitor's top plate is on its high-pass node, and its bottom plate,
on the preamplifier output, lies between the top plate and the devices below. The rows are three
MIM arrays with a bottom plate each, ``inp`` in the south and north and ``inn`` in the middle, whose
sheets reach the ``inp`` and ``inn`` trunks on metal 3. The Miller capacitor CM is a column of four
units east of them, with its bottom plate on ``vbp`` and its top plate reached from the east ends of
a ``vbp`` track and an ``ao`` track. ``inp`` and ``inn`` are labelled on their trunks at the west
edge, ``hpp`` and ``hpn`` on the top plate of the last active unit of a CCP and a CCN row in the
east, and the other ports at the south end of their trunks.

``make check-layout`` runs ``layout/check_pair.tcl`` in Magic on the built cell. It fails when
either ring is not closed, or when a row-end dummy or a dummy of the top or bottom row is missing
or not tied to ``vdd``. It also fails on a missing or garbled layout.

It then runs ``layout/check_preamp.tcl`` on ``build/mag/eng_preamp.mag``. The check flattens and
extracts the cell and finds each matched group by device kind and nets, as listed below. The
input pair is checked as above, on the devices of its own n-well. In every other group, each row
of active devices must end in a shorted device of the same model on each side, at the same
height and within one unit pitch, tied to the group's dummy net. The unit pitch is the smallest
spacing between the row's devices and their two neighbours. A missing dummy is reported with the
group and the end of the row (for example ``dummy missing: sinks, west end of the row at y =
1.540 um``), and a group without any active device fails as well.

.. list-table::
   :header-rows: 1

   * - Group
     - Active devices
     - Dummies on
   * - input pair
     - pfet with its gate on ``inp`` or ``inn``
     - ``vdd``, in a ring of dummies inside both tap rings
   * - tail mirror
     - pfet with its gate on ``bias`` (M5, M6, M9A, M9B)
     - ``vdd``
   * - sinks
     - nfet with its gate on ``gate`` or ``d7`` (M3, M4, M12, M13)
     - ``vss``
   * - CMFB pair
     - pfet with its gate on ``cm`` or ``cmref`` (M7, M8)
     - the device's source, ``sa`` or ``sb``
   * - R_L halves
     - xhigh_po resistors reaching ``cm``
     - ``vss``
   * - sink degeneration
     - xhigh_po resistors reaching ``s3`` or ``s4``
     - ``vss``
   * - diode degeneration
     - xhigh_po resistors reaching ``s12`` or ``s13``
     - ``vss``
   * - CMFB degeneration RD
     - xhigh_po resistors reaching both ``sa`` and ``sb``
     - ``vss``

A resistor reaches a net through the segments it is joined to in series, which the check follows
through the unlabelled nodes of the extraction. Magic warns that each dummy is "missing 1
terminal" when it extracts it, because all its terminals are one node, so these warnings are
expected.

Last, ``layout/check_hpcore.tcl`` checks ``build/mag/eng_hpcore.mag``, which ``make check-layout``
draws from ``build/size/eng_hpcore.tcl`` with ``layout/eng_hpcore.tcl``. Its groups and rows are
checked in the same way, except that a group's row ends where a device of another group stands
at the same height, so the rows of MP1, the pseudo-resistors and MP2, which share their heights,
are each checked at both ends. The devices of the pseudo-resistors and of the bias pair must sit
in wells closed by their n-tap rings, each well on the net that its rows' dummies are tied to. A
group without any active device stops the check with exit code 2, since its dummies cannot be
checked.

.. list-table::
   :header-rows: 1

   * - Group
     - Active devices
     - Dummies on
   * - coupling capacitors
     - MIM units with the top plate on ``hpp`` or ``hpn`` (CCP, CCN)
     - the row's bottom plate, ``inp`` or ``inn``, with both plates of the dummy on it
   * - pseudo-resistors
     - pfet with its gate on ``g`` and its channel on ``hpp`` or ``hpn`` (MPRP, MPRN)
     - ``hpref``, the net of their well
   * - bias pair
     - pfet with its gate on ``g`` and its channel on ``n1`` or ``vbp`` (MP1, MP2)
     - the device's source, ``s1`` or ``vbp``, the net of its well
   * - mirror
     - nfet with its gate on ``n1`` (MN1, MN2, MN3)
     - ``vss``

Sign-off
--------

``signoff run signoff/eng_frontend.toml`` runs DRC, LVS and extraction of the pair, the
preamplifier and the high-pass core, the ``predict`` bench at every corner on the extracted pair, and the planted
faults. The layout check must catch ``missing_guard_ring``, ``missing_dummy`` and
``missing_hpcore_dummy``, which leaves out the east dummy of the pseudo-resistor row.
``swapped_np_tables`` makes the tool read the nfet table for pfet devices and the reverse, which
must fail ``gm_error_pct`` (in the run above its gm errors ran from 12.3 % to 48.5 %).

The preamplifier has its layout, ``build/mag/eng_preamp.mag``, which must pass DRC and LVS, and
its benches run on the netlist that sign-off extracts from it with wiring capacitance. Its budgets
stand as stretch rows of ``signoff/eng_frontend.toml`` with ``cell = "eng_preamp"``, which
sign-off measures after extraction at every corner, or over 40 fixed-seed mismatch samples at tt.
Each is held by a goal on the row's figure, so a miss fails the run, and a goal holds
``eng_preamp.area_um2`` at most 50,000 um2. The extracted netlist numbers its devices afresh, so
the preamplifier benches find the devices that they probe by their nets (``preamp::find_roles`` in
``benches/preamp.tcl``): M1 and M2 by their gates on ``inp`` and ``inn``, the tail and CMFB
sources by their gates on ``bias`` and drains on ``tail``, ``sa`` and ``sb``, the sinks by their
gates on ``gate``, and M7 by its gate on ``cm``. A role drawn as several units adds up their
currents and noise. The figures before and after extraction are compared in
``doc/preamp_report.rst``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
   * - preamp_g1_low, preamp_g1_high, and both over mismatch
     - ``preamp_ac.g1_db``
     - 19.2 to 20.8 dB
   * - preamp_cmrr, and over mismatch
     - ``preamp_ac.cmrr_db``
     - at least 80 dB
   * - preamp_noise
     - ``preamp_noise.noise_uv2``
     - at most 12.2 uV squared (the pair's 10.2 and the load's 2.0)
   * - preamp_load_noise
     - ``preamp_noise.load_noise_uv2``
     - at most 2.0 uV squared
   * - preamp_current
     - ``preamp_op.branch_ua``
     - at most 7.6 uA (the 5.5 uA branch at 85 C)
   * - preamp_out_cm_low, preamp_out_cm_high, and both over mismatch
     - ``preamp_op.out_cm_v``
     - 0.57 to 0.63 V
   * - preamp_offset_mc
     - ``preamp_op.input_offset_mv``
     - 3 sigma at most 1 mV
   * - preamp_tail_vsd
     - ``preamp_op.tail_vsd_v``
     - at least 0.25 V
   * - preamp_sink_headroom
     - ``preamp_op.sink_headroom_v``
     - at least 0.1 V
   * - preamp_cmfb_margin
     - ``preamp_cmfb.cmfb_margin_deg``
     - at least 45 degrees
   * - preamp_gm_error, preamp_noise_error
     - ``predict_preamp.gm_error_pct``, ``noise_error_pct``
     - at most 10 % and 25 %

The high-pass core is listed the same way, with its own stretch rows and goals. It has its layout,
``build/mag/eng_hpcore.mag``, and its benches run on the netlist that sign-off extracts from it
with wiring capacitance, at every corner, or over 40 fixed-seed mismatch samples at tt. A goal
holds ``eng_hpcore.area_um2`` at most 40,000 um2, the core's share of the front end's area.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
   * - hpcore_gate
     - ``hpcore_op.gate_v``
     - at least 0.15 V
   * - hpcore_current
     - ``hpcore_op.supply_ua``
     - at most 0.8 uA (the branch at 85 C, with its bias input)
   * - hpcore_overshoot
     - ``hpcore_op.overshoot_pct``
     - at most 20 %
   * - hpcore_corner, and over mismatch
     - ``hpcore_ac.hp_corner_hz``
     - at most 210 Hz
   * - hpcore_steps
     - ``hpcore_ac.step_ratio``
     - at least 1.2
   * - hpcore_divider
     - ``hpcore_ac.divider_db``
     - at least -0.58 dB
   * - hpcore_noise
     - ``hpcore_noise.noise_uv2``
     - at most 1.37 uV squared
   * - hpcore_thd
     - ``hpcore_thd.thd_pct``
     - at most 0.2 %
   * - hpcore_gm_error, hpcore_noise_error
     - ``predict_hpcore.gm_error_pct``, ``noise_error_pct``
     - at most 10 % and 25 %
   * - hpcore_step_error, and over mismatch
     - ``hpcore_ac.step_error_pct``
     - at most 5 %
   * - hpcore_rest, at ff_hot and ss_hot
     - ``hpcore_rest.rest_mv``
     - at most 20 mV

The highest setting is held at 220 Hz rather than the 300 Hz of the specification's row, because
the corners of the limits file vary neither the resistors nor the MIM. The plan's spread of 1.18
for Rp and 1.12 for the MIM would take 220 Hz to about 290 Hz. The review ran the core once at
ff_hot with both low, and the highest setting read 180 Hz.

Magic extracts each MIM unit with about 77 fF between its plates beyond the kit's model, because
it counts the metal 4 over the unit against the metal-3 plate, which the capm plate screens in
silicon. That is 4.6 % of Cc, and it lowers the extracted corners by about 4.5 % and the noise by
about 9 %. The goals after extraction are tightened by as much: 210 Hz for the highest setting,
1.37 uV squared for the noise and -0.58 dB for the divider.

Sign-off cannot plant a fault against a goal, nor against a stretch row, which judges nothing in
a fault run. The core's own faults are therefore caught by ``make check-hpcore`` and its message
(``short_ladder_section``) or by the front end's ``hp_corner_hz`` row (``shorted_pseudo_resistor``).

The distortion rows (``preamp_thd.thd_pct`` and ``thd_offset_pct``) are printed without a goal,
because the plan gives the preamplifier no share of the THD limit. The figures of the run are in
``doc/preamp_report.rst``, and those of the high-pass core in ``doc/hpcore_report.rst``. The
front end's own rows are measured by ``benches/frontend.tcl`` (section Front end testbenches) on
``build/netlist/eng_frontend.spice``. The front end has no layout yet, so its rows stand in
``signoff/pending`` and the run ends ``SIGNOFF OPEN``.

The committed symbols in ``xschem/`` must equal the ones that ``make symbols`` writes into
``build/xschem/``, which the ``rebuilt`` check compares.

Blocks not built yet
--------------------

The rules below come from the second review of the plan and bind the blocks when they are built.
Each stands in ``signoff/pending`` until then.

* The ADC driver buffer must follow its input and switch its boost sources anywhere from 0.40 V
  to 1.40 V at ss, -20 C. Its threshold and settling are measured at 0.40, 0.70, 0.90 and 1.40 V
  in both directions, and the worst is reported.
* Both boost sources of the ADC driver must be disabled while the ADC's sampling switch is open,
  so that they cannot hunt against each other on the wiring capacitance alone. A settling case
  disconnects the 4 pF load, steps the input and reconnects it.

The cells of the front end add these rules for the blocks around them and for its layout.

* Each DDA pair must be drawn in a p-well of its own, inside a deep n-well, with the p-well on the
  pair's tail (``ta``, ``tb``), as the netlist's body terminals have it.
* The ADC driver must load ``out`` with no more than the 2 pF that the DDA's testbenches use. At
  ff, 85 C with the passives low the loop's margin falls under 60 degrees above about 7 pF. It must
  load ``mid`` with no more than 5 pF, the DDA's own load included, for the margin of the ``mid``
  follower.
* The high-pass core wakes only once the bias block gives it its current, because its start-up
  pulls ``awake`` down with a copy of that current.
* The front end's layout must run no digital wire along the south or the north edge of the
  high-pass core, whose ``inp`` plate and ``hpp`` strap lie just inside them (review row 44), and
  must bring ``hpp`` and ``hpn`` out side by side.
* Every deck of the front end must scale its xhigh_po lengths for the body's temperature
  coefficients, as the preamplifier's testbenches do, and must add the thermal noise of the kit
  resistors. Otherwise ngspice reads the supply current about 17 % low and the high-pass corner
  about 15 % low at 85 C, and leaves the resistors' noise out.
* A new deck of the front end must start the nodes between kit resistors near their levels and
  check the operating point it finds, as the front end testbenches do, because in ngspice's HSPICE
  mode, which ``signoff`` runs, a solve can settle on a false point (see Front end testbenches).
