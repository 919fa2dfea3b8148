# ENG front end design targets

# Signal band
# The pair is sized at every corner of the limits files.
set spec(band_low_hz) 300
set spec(band_high_hz) 5000

# Input pair
# The tail current is taken as 5 uA at every corner. The beta multiplier gives
# more at 85 C, so the noise share is met with margin there.
set spec(pair.device) pfet_01v8
set spec(pair.tail_ua) 5.0
set spec(pair.noise_uv2) 10.2
set spec(pair.ic_max) 0.1
set spec(pair.vsd_v) 0.9
set spec(pair.finger_w_um) 6
set spec(pair.l_min_um) 1
set spec(pair.max_rows) 8

# The pair's own offset adds to the 3 mV electrode offset that the THD
# target allows, so it is held to 1 mV at 3 sigma.
set spec(pair.offset_3sigma_mv) 1.0

# Preamplifier
# G1 is the gain from the pair gates to the high-pass nodes, so it carries the
# divider of the next stage's coupling capacitor and the node behind it.
set spec(preamp.g1_db) 20.0
set spec(preamp.g1_window_db) 0.8
set spec(preamp.ref_v) 0.45
set spec(preamp.out_cm_v) 0.60
set spec(preamp.swing_v) 0.025
set spec(preamp.noise_uv2) 2.0
set spec(preamp.current_ua) 5.5
set spec(preamp.hot_current_ua) 7.6
set spec(preamp.out_cap_pf) 16
# Each output capacitor is drawn as units of the largest MIM width, in two
# rows of six under the layout's capacitor field.
set spec(preamp.out_cap_units) 12
set spec(mim.max_side_um) 30
set spec(next.cc_pf) 20
set spec(next.node_pf) 1.0
set spec(next.hpref_v) 1.25
set spec(next.hp_hz) 130

# Bias mirrors
# Each unit carries the reference current. The currents follow a beta
# multiplier whose devices run at the pair's current density. Every device is
# drawn from fingers of the tables' width.
set spec(bias.device) pfet_01v8
set spec(bias.unit_ua) 0.25
set spec(bias.l_um) 16
set spec(bias.fingers) 2
set spec(bias.resistor) xhigh_po_1p41
set spec(bias.k) 8
set spec(bias.mirror_device) nfet_01v8
set spec(bias.mirror_l_um) 8
set spec(bias.mirror_fingers) 1
set spec(tail.margin_v) 0.1

# Current sinks
# A source resistor takes part of the 0.6 V headroom and degenerates the
# sink, because the kit's nfet_01v8 is too noisy to meet the share alone. The
# resistor sets the sink's current, so it is wide to hold the offset down.
set spec(sink.device) nfet_01v8
set spec(sink.l_min_um) 8
set spec(sink.vrs_v) 0.2
set spec(sink.max_unit_fingers) 4
set spec(sink.margin_v) 0.1
set spec(sink.resistor) xhigh_po_5p73
set spec(load.resistor) xhigh_po_1p41

# Common-mode feedback
# The loop crosses unity at 1.5 times the pole of the sink gates with the
# least load, the output capacitors and the next stage's Cc in series with
# its node. The tool takes the whole gate capacitance for that pole, though
# the sinks' degenerated sources bootstrap most of it, so the loop bench
# shows more margin than the tool's 34 degrees. At 1.0 the output common
# mode came within 1.4 mV of its 0.63 V bound under mismatch on the
# schematic, and one extracted sample passed it; the faster loop halves
# the systematic error and narrows the spread.
set spec(cmfb.device) pfet_01v8
set spec(cmfb.side_ua) 0.25
set spec(cmfb.l_um) 0.5
set spec(cmfb.fingers) 1
set spec(cmfb.unity_ratio) 1.5
set spec(cmfb.resistor) xhigh_po_0p35
set spec(cmfb.diode_resistor) xhigh_po_1p41

# High-pass core
# Each cut-off setting is the nominal corner of its hpsel code at tt, 27 C,
# with Cc and the node of the next stage. The highest setting is held well
# below the 300 Hz limit, because no corner varies Rp or the MIM.
set spec(hp.cutoff_hz) {0 40 1 60 2 90 3 130}
set spec(hp.corner_max_hz) 220
set spec(hp.n) 10
set spec(hp.d) 1
set spec(hp.bias_na) 35
set spec(hp.current_ua) 0.8
set spec(hp.gate_min_v) 0.25
set spec(hp.noise_uv2) 1.5
set spec(hp.device) pfet_01v8
set spec(hp.l_um) 8
set spec(hp.pr_l_um) 16
set spec(hp.pr_fingers) 1
set spec(hp.mirror_device) nfet_01v8
set spec(hp.mirror_l_um) 8
set spec(hp.mirror_fingers) 1
set spec(hp.resistor) xhigh_po_0p35
# Units of each of CCP and CCN, in common-centroid rows of six
set spec(hp.cc_units) 12

# Tolerance of each cut-off step on its nominal ratio
set spec(hp.step_tolerance_pct) 5

# Largest rest of a high-pass node from hpref
set spec(hp.rest_max_mv) 20

# Amplifier of the pseudo-resistor bias
# Its loop crosses well below the poles of MP1, MP2 and the mirror, whose
# gates are large, and below the pole of the ladder into the well of MP1 at
# the lowest setting. The bias block sinks its tail current into ibias.
set spec(amp.device) nfet_01v8
set spec(amp.load_device) pfet_01v8
set spec(amp.l_um) 8
set spec(amp.output_l_um) 1
set spec(amp.fingers) 2
set spec(amp.load_fingers) 2
set spec(amp.tail_na) 10
set spec(amp.unity_hz) 3000
# Units of the Miller capacitor
set spec(amp.miller_units) 4

# Start-up of the bias loop
# MSA copies a share of MP0 onto awake, where MSK, one unit on ibias, pulls it
# down, so MSI drives current into n1 only while MP0 carries nothing. The
# share is start.margin times MSK's current at the lowest setting, and at the
# highest MSA drops no more than start.rest_mv, so it rests like the on
# device of an inverter.
set spec(start.sink_l_um) 16
set spec(start.margin) 4
set spec(start.rest_mv) 0.5
set spec(start.inject_l_um) 8

# Switches and their inverters
# Each is one finger of the tables' width, so that its on-resistance in the
# ladder is predicted from the same devices.
set spec(switch.device) pfet_01v8
set spec(switch.n_device) nfet_01v8
set spec(switch.w_um) 6
set spec(switch.l_um) 0.5
set spec(switch.n_w_um) 6
set spec(switch.p_w_um) 6

# Differential difference amplifier
# G2 is set by each level of the gain input, 0 for the 40 dB setting. GBW is
# held at the lower gain, and half of the Miller capacitor switches with the
# tap. Both NMOS pairs are degenerated by source resistors, so that each
# pair's gm/ID, resistors included, stays at or below its limit while its
# devices run in weak inversion, where their noise is lowest.
set spec(dda.g2) {0 10 1 20}
set spec(dda.g2_window_db) 0.3
set spec(dda.gbw_hz) 260e3
set spec(dda.mim_spread) 0.12
set spec(dda.resistor_spread) 0.18
set spec(dda.loop_gain) 25
set spec(dda.loop_hz) 1000
set spec(dda.margin_deg) 60
set spec(dda.gm_id_max) 12
set spec(dda.gm_id_margin) 0.05
set spec(dda.current_ua) 3.0
set spec(dda.hot_current_ua) 4.1
set spec(dda.noise_uv2) 3.6
set spec(dda.mid_v) 0.90
set spec(dda.swing_low_v) 0.40
set spec(dda.swing_high_v) 1.40
set spec(dda.load_pf) 2
set spec(dda.input_pf) 0.5
set spec(dda.margin_v) 0.1

# Bias units of the DDA
# The cell mirrors its own diode on ibias into the two tails and the output
# sink, and the load and output devices share one current density.
set spec(dda.unit_ua) 0.2
set spec(dda.tail_units) 5
set spec(dda.output_units) 4
set spec(dda.mirror_device) nfet_01v8
set spec(dda.mirror_l_um) 8
set spec(dda.mirror_fingers) 1

# Devices of the DDA
# The load is a low-threshold PMOS mirror, because the first pair's drains
# must stay above its source at ss, -20 C, where a pfet_01v8 diode drops
# some 1.25 V. The divider draws no more than divider_share of the output
# sink's current at full swing. The switches are 2 um long, because the
# kit's conductance of a strongly inverted 0.5 um device at zero VDS runs
# up to 10 % above what its tables give, and 2 um brings that under 3 %.
set spec(dda.pair_device) nfet_01v8
set spec(dda.pair_l_min_um) 2
set spec(dda.pair_max_fingers) 16
set spec(dda.load_device) pfet_01v8_lvt
set spec(dda.load_l_min_um) 2
set spec(dda.load_max_fingers) 8
set spec(dda.resistor) xhigh_po_1p41
set spec(dda.divider_share) 0.2
set spec(dda.switch_device) pfet_01v8_lvt
set spec(dda.switch_l_um) 2
set spec(dda.switch_w_um) 6

# Bias block
# The beta multiplier is the preamplifier's own, with its current density,
# K and resistor. The start-up is a PMOS diode from the multiplier's PMOS
# gate to its NMOS gate, which conducts only while the two gates sit far
# apart. Every output is a whole number of fingers of the PMOS source, whose
# diode carries one unit in source_fingers fingers, or of the NMOS mirror.
# The core's amplifier takes a fifth of a source finger, divided down once
# more by an NMOS diode of hp_fingers fingers.
set spec(bias.startup_device) pfet_01v8
set spec(bias.startup_l_um) 8
set spec(bias.startup_fingers) 1
set spec(bias.startup_leak) 0.005
set spec(bias.source_device) pfet_01v8
set spec(bias.source_l_um) 16
set spec(bias.source_fingers) 5
set spec(bias.hp_fingers) 5

# References
# One divider across vdd gives ref, cmref, mid and hpref, each tap filtered
# by a MIM. ref and hpref are single-stage followers, and ref's pair is a
# pfet_01v8, because a low-threshold pair at 0.45 V leaves its own drain too
# little room above the NMOS mirror at ff, 85 C. The DDA's feedback
# divider returns its signal current into mid, so mid comes from a
# two-stage follower whose output stays low in impedance across the band.
set spec(refs.divider_ua) 0.2
set spec(refs.resistor) xhigh_po_0p35
set spec(refs.filter_pf) 2
set spec(refs.load_pf) 2
set spec(refs.follower_units) 1
set spec(refs.p_device) pfet_01v8_lvt
set spec(refs.ref_device) pfet_01v8
set spec(refs.n_device) nfet_01v8
set spec(refs.pair_l_um) 4
set spec(refs.pair_fingers) 2
set spec(refs.load_l_um) 8
set spec(refs.margin_v) 0.1
set spec(refs.mid_output_units) 2
set spec(refs.mid_gbw_hz) 120e3
set spec(refs.mid_zero_factor) 4
set spec(refs.mid_load_pf) 5
