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
# The loop crosses unity at the pole of the sink gates with the least load,
# the output capacitors and the next stage's Cc in series with its node.
# The tool takes the whole gate capacitance for that pole, though the sinks'
# degenerated sources bootstrap most of it, so the loop bench shows more
# margin than the tool's 45 degrees.
set spec(cmfb.device) pfet_01v8
set spec(cmfb.side_ua) 0.25
set spec(cmfb.l_um) 0.5
set spec(cmfb.fingers) 1
set spec(cmfb.unity_ratio) 1.0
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

# Switches and their inverters
# Each is one finger of the tables' width, so that its on-resistance in the
# ladder is predicted from the same devices.
set spec(switch.device) pfet_01v8
set spec(switch.n_device) nfet_01v8
set spec(switch.w_um) 6
set spec(switch.l_um) 0.5
set spec(switch.n_w_um) 6
set spec(switch.p_w_um) 6
