# eng_preamp sizes for the generator's input tests, copied from quise size eng_preamp
set size(block) eng_preamp
set size(ports) {inp inn outp outn cmref bias vdd vss}
set size(instances) XPAIR
set size(XPAIR.cell) eng_pair
set size(XPAIR.nets) {inp inn outn outp tail vdd vss}
set size(band_low_hz) 300
set size(band_high_hz) 5000
set size(input_devices) {M1 M2}
set size(corner) tt
set size(g1_target_db) 20.0
set size(ref_v) 0.45
set size(out_cm_v) 0.60
set size(swing_v) 0.025
set size(load_pf) 20
set size(node_pf) 1.0
set size(hpref_v) 1.25
set size(pseudo_resistor_ohm) 5.83e+07
set size(M1.type) pfet_01v8
set size(M1.nets) {outn inp tail vdd}
set size(M1.l) 1
set size(M1.w) 768
set size(M1.id_ua) 2.5
set size(M1.vds_v) 0.6567
set size(M2.type) pfet_01v8
set size(M2.nets) {outp inn tail vdd}
set size(M2.l) 1
set size(M2.w) 768
set size(M2.id_ua) 2.5
set size(M2.vds_v) 0.6567
set size(M5.type) pfet_01v8
set size(M5.nets) {tail bias vdd vdd}
set size(M5.l) 16
set size(M5.w) 240
set size(M5.id_ua) 5
set size(M5.vds_v) 0.5433
set size(M5.common_mode) 1
set size(M6.type) pfet_01v8
set size(M6.nets) {bias bias vdd vdd}
set size(M6.l) 16
set size(M6.w) 12
set size(M6.id_ua) 0.25
set size(M6.vds_v) 1.109
set size(M6.common_mode) 1
set size(M9A.type) pfet_01v8
set size(M9A.nets) {sa bias vdd vdd}
set size(M9A.l) 16
set size(M9A.w) 12
set size(M9A.id_ua) 0.25
set size(M9A.vds_v) 0.3301
set size(M9A.common_mode) 1
set size(M9B.type) pfet_01v8
set size(M9B.nets) {sb bias vdd vdd}
set size(M9B.l) 16
set size(M9B.w) 12
set size(M9B.id_ua) 0.25
set size(M9B.vds_v) 0.3301
set size(M9B.common_mode) 1
set size(M7.type) pfet_01v8
set size(M7.nets) {d7 cm sa sa}
set size(M7.l) 0.5
set size(M7.w) 6
set size(M7.id_ua) 0.25
set size(M7.vds_v) 0.7196
set size(M7.common_mode) 1
set size(M8.type) pfet_01v8
set size(M8.nets) {gate cmref sb sb}
set size(M8.l) 0.5
set size(M8.w) 6
set size(M8.id_ua) 0.25
set size(M8.vds_v) 0.7196
set size(M8.common_mode) 1
set size(M3.type) nfet_01v8
set size(M3.nets) {outn gate s3 vss}
set size(M3.l) 8
set size(M3.w) 60
set size(M3.id_ua) 2.5
set size(M3.vds_v) 0.4
set size(M3.degeneration) {xhigh_po_5p73 228.0}
set size(M4.type) nfet_01v8
set size(M4.nets) {outp gate s4 vss}
set size(M4.l) 8
set size(M4.w) 60
set size(M4.id_ua) 2.5
set size(M4.vds_v) 0.4
set size(M4.degeneration) {xhigh_po_5p73 228.0}
set size(M12.type) nfet_01v8
set size(M12.nets) {gate gate s12 vss}
set size(M12.l) 8
set size(M12.w) 6
set size(M12.id_ua) 0.25
set size(M12.vds_v) 0.7503
set size(M12.common_mode) 1
set size(M13.type) nfet_01v8
set size(M13.nets) {d7 d7 s13 vss}
set size(M13.l) 8
set size(M13.w) 6
set size(M13.id_ua) 0.25
set size(M13.vds_v) 0.7503
set size(M13.common_mode) 1
set size(M5.units) 20
set size(M6.units) 1
set size(M9A.units) 1
set size(M9B.units) 1
set size(M7.units) 1
set size(M8.units) 1
set size(M3.units) 10
set size(M4.units) 10
set size(M12.units) 1
set size(M13.units) 1
set size(devices) {M1 M2 M5 M6 M9A M9B M7 M8 M3 M4 M12 M13}
set size(cell_devices) {M5 M6 M9A M9B M7 M8 M3 M4 M12 M13}
set size(RL1.model) xhigh_po_1p41
set size(RL1.nets) {outn cm vss}
set size(RL1.l) 149.83
set size(RL1.ohm) 2.2027e+05
set size(RL2.model) xhigh_po_1p41
set size(RL2.nets) {cm outp vss}
set size(RL2.l) 149.83
set size(RL2.ohm) 2.2027e+05
set size(RS3.model) xhigh_po_5p73
set size(RS3.nets) {s3 vss vss}
set size(RS3.l) 228
set size(RS3.ohm) 80003
set size(RS4.model) xhigh_po_5p73
set size(RS4.nets) {s4 vss vss}
set size(RS4.l) 228
set size(RS4.ohm) 80003
set size(RS12.model) xhigh_po_1p41
set size(RS12.nets) {s12 vss vss}
set size(RS12.l) 544.25
set size(RS12.ohm) 8e+05
set size(RS13.model) xhigh_po_1p41
set size(RS13.nets) {s13 vss vss}
set size(RS13.l) 544.25
set size(RS13.ohm) 8e+05
set size(RD.model) xhigh_po_0p35
set size(RD.nets) {sa sb vss}
set size(RD.l) 515.59
set size(RD.ohm) 3.784e+06
set size(resistors) {RL1 RL2 RS3 RS4 RS12 RS13 RD}
set size(CO1.model) cap_mim_m3_1
set size(CO1.nets) {outn vss}
set size(CO1.w) 30
set size(CO1.l) 21.97
set size(CO1.units) 12
set size(CO1.pf) 16.01
set size(CO2.model) cap_mim_m3_1
set size(CO2.nets) {outp vss}
set size(CO2.w) 30
set size(CO2.l) 21.97
set size(CO2.units) 12
set size(CO2.pf) 16.01
set size(capacitors) {CO1 CO2}
set size(multiplier.device) pfet_01v8
set size(multiplier.l) 1
set size(multiplier.w) 78
set size(multiplier.k) 8
set size(multiplier.resistor) xhigh_po_1p41
set size(multiplier.r_l) 256.29
set size(multiplier.ohm) 3.7675e+05
set size(multiplier.mirror_device) nfet_01v8
set size(multiplier.mirror_l) 8
set size(multiplier.mirror_w) 6
set size(multiplier.id_ua) 0.25
set size(scale.tt) 1
set size(g1_db.tt) 20
set size(load_noise_uv2.tt) 1.252
set size(pair_noise_uv2.tt) 3.482
set size(noise_uv2.tt) 4.733
set size(tail_vsd_v.tt) 0.543
set size(tail_vdsat_v.tt) 0.118
set size(sink_vds_v.tt) 0.4
set size(sink_vdsat_v.tt) 0.116
set size(cmfb_unity_hz.tt) 2.21e+04
set size(cmfb_margin_deg.tt) 48.3
set size(current_ua.tt) 5.5
set size(scale.tt_cold) 0.8763
set size(g1_db.tt_cold) 20.14
set size(load_noise_uv2.tt_cold) 1.156
set size(pair_noise_uv2.tt_cold) 3.378
set size(noise_uv2.tt_cold) 4.533
set size(tail_vsd_v.tt_cold) 0.446
set size(tail_vdsat_v.tt_cold) 0.0998
set size(sink_vds_v.tt_cold) 0.403
set size(sink_vdsat_v.tt_cold) 0.0988
set size(cmfb_unity_hz.tt_cold) 1.99e+04
set size(cmfb_margin_deg.tt_cold) 48
set size(current_ua.tt_cold) 4.82
set size(scale.tt_hot) 1.236
set size(g1_db.tt_hot) 20.17
set size(load_noise_uv2.tt_hot) 1.194
set size(pair_noise_uv2.tt_hot) 3.581
set size(noise_uv2.tt_hot) 4.776
set size(tail_vsd_v.tt_hot) 0.649
set size(tail_vdsat_v.tt_hot) 0.143
set size(sink_vds_v.tt_hot) 0.386
set size(sink_vdsat_v.tt_hot) 0.135
set size(cmfb_unity_hz.tt_hot) 2.55e+04
set size(cmfb_margin_deg.tt_hot) 45.5
set size(current_ua.tt_hot) 6.799
set size(scale.ss_cold) 0.8795
set size(g1_db.ss_cold) 20.17
set size(load_noise_uv2.ss_cold) 1.152
set size(pair_noise_uv2.ss_cold) 3.378
set size(noise_uv2.ss_cold) 4.53
set size(tail_vsd_v.ss_cold) 0.433
set size(tail_vdsat_v.ss_cold) 0.0999
set size(sink_vds_v.ss_cold) 0.403
set size(sink_vdsat_v.ss_cold) 0.0989
set size(cmfb_unity_hz.ss_cold) 2e+04
set size(cmfb_margin_deg.ss_cold) 48
set size(current_ua.ss_cold) 4.837
set size(scale.ss_hot) 1.237
set size(g1_db.ss_hot) 20.17
set size(load_noise_uv2.ss_hot) 1.196
set size(pair_noise_uv2.ss_hot) 3.594
set size(noise_uv2.ss_hot) 4.79
set size(tail_vsd_v.ss_hot) 0.636
set size(tail_vdsat_v.ss_hot) 0.143
set size(sink_vds_v.ss_hot) 0.386
set size(sink_vdsat_v.ss_hot) 0.135
set size(cmfb_unity_hz.ss_hot) 2.55e+04
set size(cmfb_margin_deg.ss_hot) 45.5
set size(current_ua.ss_hot) 6.804
set size(scale.ff_cold) 0.8788
set size(g1_db.ff_cold) 20.17
set size(load_noise_uv2.ff_cold) 1.148
set size(pair_noise_uv2.ff_cold) 3.361
set size(noise_uv2.ff_cold) 4.509
set size(tail_vsd_v.ff_cold) 0.459
set size(tail_vdsat_v.ff_cold) 0.0997
set size(sink_vds_v.ff_cold) 0.403
set size(sink_vdsat_v.ff_cold) 0.0987
set size(cmfb_unity_hz.ff_cold) 1.99e+04
set size(cmfb_margin_deg.ff_cold) 48
set size(current_ua.ff_cold) 4.834
set size(scale.ff_hot) 1.234
set size(g1_db.ff_hot) 20.16
set size(load_noise_uv2.ff_hot) 1.192
set size(pair_noise_uv2.ff_hot) 3.575
set size(noise_uv2.ff_hot) 4.767
set size(tail_vsd_v.ff_hot) 0.662
set size(tail_vdsat_v.ff_hot) 0.143
set size(sink_vds_v.ff_hot) 0.386
set size(sink_vdsat_v.ff_hot) 0.134
set size(cmfb_unity_hz.ff_hot) 2.55e+04
set size(cmfb_margin_deg.ff_hot) 45.5
set size(current_ua.ff_hot) 6.787
set size(gm_input_us) 49.23
set size(sink_gm_id) 21.02
set size(divider) 0.9524
set size(tail_v) 1.257
set size(cmfb_source_v) 1.47
set size(sink_drop_v) 0.2
set size(gate_v) 0.7503
set size(r_load_ohm) 4.4054e+05
