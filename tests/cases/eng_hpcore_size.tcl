# Copy of the high-pass core's size report, made for the tests of its layout generator and layout check
# eng_hpcore sizes, written by quise size eng_hpcore from spec/eng_frontend.tcl
set size(block) eng_hpcore
set size(ports) {inp inn hpp hpn hpref hpsel1 hpsel0 fast ibias vdd vss}
set size(corner) tt
set size(band_low_hz) 300
set size(band_high_hz) 5000
set size(input_devices) {MA1 MA2}
set size(cc_pf) 20
set size(node_pf) 1.0
set size(hpref_v) 1.25
set size(in_cm_v) 0.60
set size(g1) 10
set size(n_ratio) 10
set size(d_ratio) 1
set size(codes) {0 1 2 3}
set size(top_code) 3
set size(tail_ua) 0.01
set size(slope_n) 2.132
set size(size_ratio) 78
set size(cutoff_hz.0) 40
set size(rp_ohm.0) 5.14925e+06
set size(r_pr_ohm.0) 1.89484e+08
set size(slope_n.0) 1.927
set size(cutoff_hz.1) 60
set size(rp_ohm.1) 3.57864e+06
set size(r_pr_ohm.1) 1.26321e+08
set size(slope_n.1) 2.005
set size(cutoff_hz.2) 90
set size(rp_ohm.2) 2.47672e+06
set size(r_pr_ohm.2) 8.42122e+07
set size(slope_n.2) 2.077
set size(cutoff_hz.3) 130
set size(rp_ohm.3) 1.76362e+06
set size(r_pr_ohm.3) 5.82991e+07
set size(slope_n.3) 2.132
set size(MP1.type) pfet_01v8
set size(MP1.nets) {n1 g s1 s1}
set size(MP1.l) 8
set size(MP1.w) 234
set size(MP1.id_ua) 0.0346054
set size(MP1.vds_v) 0.7877
set size(MP2.type) pfet_01v8
set size(MP2.nets) {g g vbp vbp}
set size(MP2.l) 8
set size(MP2.w) 234
set size(MP2.id_ua) 0.346054
set size(MP2.vds_v) 0.9035
set size(MPRP.type) pfet_01v8
set size(MPRP.nets) {hpp g hpref hpref}
set size(MPRP.l) 16
set size(MPRP.w) 6
set size(MPRP.id_ua) 0.000443659
set size(MPRP.vds_v) 0
set size(MPRP.role) resistor
set size(MPRP.on) 1
set size(MPRP.vgs_v) 0.7814
set size(MPRN.type) pfet_01v8
set size(MPRN.nets) {hpn g hpref hpref}
set size(MPRN.l) 16
set size(MPRN.w) 6
set size(MPRN.id_ua) 0.000443659
set size(MPRN.vds_v) 0
set size(MPRN.role) resistor
set size(MPRN.on) 1
set size(MPRN.vgs_v) 0.7814
set size(MN1.type) nfet_01v8
set size(MN1.nets) {n1 n1 vss vss}
set size(MN1.l) 8
set size(MN1.w) 6
set size(MN1.id_ua) 0.0346054
set size(MN1.vds_v) 0.4623
set size(MN2.type) nfet_01v8
set size(MN2.nets) {g n1 vss vss}
set size(MN2.l) 8
set size(MN2.w) 60
set size(MN2.id_ua) 0.346054
set size(MN2.vds_v) 0.4686
set size(MN3.type) nfet_01v8
set size(MN3.nets) {s1 n1 vss vss}
set size(MN3.l) 8
set size(MN3.w) 6
set size(MN3.id_ua) 0.0373939
set size(MN3.vds_v) 1.25
set size(MA1.type) nfet_01v8
set size(MA1.nets) {da s1 tail vss}
set size(MA1.l) 8
set size(MA1.w) 12
set size(MA1.id_ua) 0.005
set size(MA1.vds_v) 0.1
set size(MA2.type) nfet_01v8
set size(MA2.nets) {ao hpref tail vss}
set size(MA2.l) 8
set size(MA2.w) 12
set size(MA2.id_ua) 0.005
set size(MA2.vds_v) 0.1
set size(MA3.type) pfet_01v8
set size(MA3.nets) {da da vdd vdd}
set size(MA3.l) 8
set size(MA3.w) 12
set size(MA3.id_ua) 0.005
set size(MA3.vds_v) 0.8368
set size(MA4.type) pfet_01v8
set size(MA4.nets) {ao da vdd vdd}
set size(MA4.l) 8
set size(MA4.w) 12
set size(MA4.id_ua) 0.005
set size(MA4.vds_v) 0.8368
set size(MA5.type) nfet_01v8
set size(MA5.nets) {tail ibias vss vss}
set size(MA5.l) 8
set size(MA5.w) 6
set size(MA5.id_ua) 0.01
set size(MA5.vds_v) 0.8939
set size(MA6.type) nfet_01v8
set size(MA6.nets) {ibias ibias vss vss}
set size(MA6.l) 8
set size(MA6.w) 6
set size(MA6.id_ua) 0.01
set size(MA6.vds_v) 0.4112
set size(MP0.type) pfet_01v8
set size(MP0.nets) {vbp ao vdd vdd}
set size(MP0.l) 1
set size(MP0.w) 72
set size(MP0.id_ua) 0.418053
set size(MP0.vds_v) 0.4279
set size(MP1.units) 39
set size(MP2.units) 39
set size(MPRP.units) 1
set size(MPRN.units) 1
set size(MN1.units) 1
set size(MN2.units) 10
set size(MN3.units) 1
set size(MA1.units) 2
set size(MA2.units) 2
set size(MA3.units) 2
set size(MA4.units) 2
set size(MA5.units) 1
set size(MA6.units) 1
set size(MP0.units) 12
set size(MSA.type) pfet_01v8
set size(MSA.nets) {awake ao vdd vdd}
set size(MSA.l) 1
set size(MSA.w) 66
set size(MSA.id_ua) 0.00569833
set size(MSA.vds_v) 0.0003875
set size(MSA.role) logic
set size(MSA.on) 1
set size(MSA.vgs_v) 0.8368
set size(MSK.type) nfet_01v8
set size(MSK.nets) {awake ibias vss vss}
set size(MSK.l) 16
set size(MSK.w) 6
set size(MSK.id_ua) 0.00569833
set size(MSK.vds_v) 1.8
set size(MSI.type) pfet_01v8
set size(MSI.nets) {n1 awake vdd vdd}
set size(MSI.l) 8
set size(MSI.w) 6
set size(MSI.id_ua) 0
set size(MSI.vds_v) 1.338
set size(MSI.role) switch
set size(MSI.on) 0
set size(MSI.vgs_v) 0.0003875
set size(MSA.units) 11
set size(MSK.units) 1
set size(MSI.units) 1
set size(MS0.type) pfet_01v8
set size(MS0.nets) {m0 sel0_p t3 vbp}
set size(MS0.l) 0.5
set size(MS0.w) 6
set size(MS0.id_ua) 0
set size(MS0.vds_v) 0
set size(MS0.role) switch
set size(MS0.on) 0
set size(MS0.vgs_v) 0
set size(MS0.units) 1
set size(MS1.type) pfet_01v8
set size(MS1.nets) {m0 sel0_n t2 vbp}
set size(MS1.l) 0.5
set size(MS1.w) 6
set size(MS1.id_ua) 0
set size(MS1.vds_v) 0
set size(MS1.role) switch
set size(MS1.on) 1
set size(MS1.vgs_v) 1.372
set size(MS1.units) 1
set size(MS2.type) pfet_01v8
set size(MS2.nets) {m1 sel0_p t1 vbp}
set size(MS2.l) 0.5
set size(MS2.w) 6
set size(MS2.id_ua) 0
set size(MS2.vds_v) 0
set size(MS2.role) switch
set size(MS2.on) 0
set size(MS2.vgs_v) 0
set size(MS2.units) 1
set size(MS3.type) pfet_01v8
set size(MS3.nets) {m1 sel0_n t0 vbp}
set size(MS3.l) 0.5
set size(MS3.w) 6
set size(MS3.id_ua) 0.0719994
set size(MS3.vds_v) 0
set size(MS3.role) switch
set size(MS3.on) 1
set size(MS3.vgs_v) 1.372
set size(MS3.units) 1
set size(MS4.type) pfet_01v8
set size(MS4.nets) {vbp sel1_n m1 vbp}
set size(MS4.l) 0.5
set size(MS4.w) 6
set size(MS4.id_ua) 0.0719994
set size(MS4.vds_v) 0
set size(MS4.role) switch
set size(MS4.on) 1
set size(MS4.vgs_v) 1.372
set size(MS4.units) 1
set size(MS5.type) pfet_01v8
set size(MS5.nets) {vbp sel1_p m0 vbp}
set size(MS5.l) 0.5
set size(MS5.w) 6
set size(MS5.id_ua) 0
set size(MS5.vds_v) 0
set size(MS5.role) switch
set size(MS5.on) 0
set size(MS5.vgs_v) 0
set size(MS5.units) 1
set size(MFP.type) pfet_01v8
set size(MFP.nets) {hpp fast_n hpref hpref}
set size(MFP.l) 0.5
set size(MFP.w) 6
set size(MFP.id_ua) 0
set size(MFP.vds_v) 0
set size(MFP.role) switch
set size(MFP.on) 0
set size(MFP.vgs_v) 0
set size(MFP.units) 1
set size(MFN.type) pfet_01v8
set size(MFN.nets) {hpn fast_n hpref hpref}
set size(MFN.l) 0.5
set size(MFN.w) 6
set size(MFN.id_ua) 0
set size(MFN.vds_v) 0
set size(MFN.role) switch
set size(MFN.on) 0
set size(MFN.vgs_v) 0
set size(MFN.units) 1
set size(MIS1NN.type) nfet_01v8
set size(MIS1NN.nets) {sel1_n hpsel1 vss vss}
set size(MIS1NN.l) 0.5
set size(MIS1NN.w) 6
set size(MIS1NN.id_ua) 0
set size(MIS1NN.vds_v) 0
set size(MIS1NN.role) logic
set size(MIS1NN.on) 1
set size(MIS1NN.vgs_v) 1.8
set size(MIS1NP.type) pfet_01v8
set size(MIS1NP.nets) {sel1_n hpsel1 vdd vdd}
set size(MIS1NP.l) 0.5
set size(MIS1NP.w) 6
set size(MIS1NP.id_ua) 0
set size(MIS1NP.vds_v) 0
set size(MIS1NP.role) logic
set size(MIS1NP.on) 0
set size(MIS1NP.vgs_v) 0
set size(MIS1NN.units) 1
set size(MIS1NP.units) 1
set size(MIS1PN.type) nfet_01v8
set size(MIS1PN.nets) {sel1_p sel1_n vss vss}
set size(MIS1PN.l) 0.5
set size(MIS1PN.w) 6
set size(MIS1PN.id_ua) 0
set size(MIS1PN.vds_v) 0
set size(MIS1PN.role) logic
set size(MIS1PN.on) 0
set size(MIS1PN.vgs_v) 0
set size(MIS1PP.type) pfet_01v8
set size(MIS1PP.nets) {sel1_p sel1_n vdd vdd}
set size(MIS1PP.l) 0.5
set size(MIS1PP.w) 6
set size(MIS1PP.id_ua) 0
set size(MIS1PP.vds_v) 0
set size(MIS1PP.role) logic
set size(MIS1PP.on) 1
set size(MIS1PP.vgs_v) 1.8
set size(MIS1PN.units) 1
set size(MIS1PP.units) 1
set size(MIS0NN.type) nfet_01v8
set size(MIS0NN.nets) {sel0_n hpsel0 vss vss}
set size(MIS0NN.l) 0.5
set size(MIS0NN.w) 6
set size(MIS0NN.id_ua) 0
set size(MIS0NN.vds_v) 0
set size(MIS0NN.role) logic
set size(MIS0NN.on) 1
set size(MIS0NN.vgs_v) 1.8
set size(MIS0NP.type) pfet_01v8
set size(MIS0NP.nets) {sel0_n hpsel0 vdd vdd}
set size(MIS0NP.l) 0.5
set size(MIS0NP.w) 6
set size(MIS0NP.id_ua) 0
set size(MIS0NP.vds_v) 0
set size(MIS0NP.role) logic
set size(MIS0NP.on) 0
set size(MIS0NP.vgs_v) 0
set size(MIS0NN.units) 1
set size(MIS0NP.units) 1
set size(MIS0PN.type) nfet_01v8
set size(MIS0PN.nets) {sel0_p sel0_n vss vss}
set size(MIS0PN.l) 0.5
set size(MIS0PN.w) 6
set size(MIS0PN.id_ua) 0
set size(MIS0PN.vds_v) 0
set size(MIS0PN.role) logic
set size(MIS0PN.on) 0
set size(MIS0PN.vgs_v) 0
set size(MIS0PP.type) pfet_01v8
set size(MIS0PP.nets) {sel0_p sel0_n vdd vdd}
set size(MIS0PP.l) 0.5
set size(MIS0PP.w) 6
set size(MIS0PP.id_ua) 0
set size(MIS0PP.vds_v) 0
set size(MIS0PP.role) logic
set size(MIS0PP.on) 1
set size(MIS0PP.vgs_v) 1.8
set size(MIS0PN.units) 1
set size(MIS0PP.units) 1
set size(MIFN.type) nfet_01v8
set size(MIFN.nets) {fast_n fast vss vss}
set size(MIFN.l) 0.5
set size(MIFN.w) 6
set size(MIFN.id_ua) 0
set size(MIFN.vds_v) 0
set size(MIFN.role) logic
set size(MIFN.on) 0
set size(MIFN.vgs_v) 0
set size(MIFP.type) pfet_01v8
set size(MIFP.nets) {fast_n fast vdd vdd}
set size(MIFP.l) 0.5
set size(MIFP.w) 6
set size(MIFP.id_ua) 0
set size(MIFP.vds_v) 0
set size(MIFP.role) logic
set size(MIFP.on) 1
set size(MIFP.vgs_v) 1.8
set size(MIFN.units) 1
set size(MIFP.units) 1
set size(devices) {MP1 MP2 MPRP MPRN MN1 MN2 MN3 MA1 MA2 MA3 MA4 MA5 MA6 MP0 MSA MSK MSI MS0 MS1 MS2 MS3 MS4 MS5 MFP MFN MIS1NN MIS1NP MIS1PN MIS1PP MIS0NN MIS0NP MIS0PN MIS0PP MIFN MIFP}
set size(cell_devices) {MP1 MP2 MPRP MPRN MN1 MN2 MN3 MA1 MA2 MA3 MA4 MA5 MA6 MP0 MSA MSK MSI MS0 MS1 MS2 MS3 MS4 MS5 MFP MFN MIS1NN MIS1NP MIS1PN MIS1PP MIS0NN MIS0NP MIS0PN MIS0PP MIFN MIFP}
set size(instances) {}
set size(RP0.model) xhigh_po_0p35
set size(RP0.nets) {t0 s1 vss}
set size(RP0.l) 239.47
set size(RP0.ohm) 1.7574e+06
set size(RP1.model) xhigh_po_0p35
set size(RP1.nets) {t1 t0 vss}
set size(RP1.l) 97.19
set size(RP1.ohm) 7.1312e+05
set size(RP2.model) xhigh_po_0p35
set size(RP2.nets) {t2 t1 vss}
set size(RP2.l) 150.17
set size(RP2.ohm) 1.102e+06
set size(RP3.model) xhigh_po_0p35
set size(RP3.nets) {t3 t2 vss}
set size(RP3.l) 214.03
set size(RP3.ohm) 1.5707e+06
set size(resistors) {RP0 RP1 RP2 RP3}
set size(CCP.model) cap_mim_m3_1
set size(CCP.nets) {hpp inp}
set size(CCP.w) 30
set size(CCP.l) 27.49
set size(CCP.units) 12
set size(CCP.pf) 20
set size(CCN.model) cap_mim_m3_1
set size(CCN.nets) {hpn inn}
set size(CCN.w) 30
set size(CCN.l) 27.49
set size(CCN.units) 12
set size(CCN.pf) 20
set size(CM.model) cap_mim_m3_1
set size(CM.nets) {ao vbp}
set size(CM.w) 30
set size(CM.l) 28.13
set size(CM.units) 4
set size(CM.pf) 6.821
set size(capacitors) {CCP CCN CM}
set size(hz.tt.0) 40
set size(hz.tt.1) 60
set size(hz.tt.2) 90
set size(hz.tt.3) 130
set size(bias_na.tt) 34.61
set size(n.tt) 2.132
set size(gate_v.tt) 0.4686
set size(branch_ua.tt) 0.4438
set size(noise_uv2.tt) 1.023
set size(bias_scale.tt) 1
set size(start_sink_na.tt) 5.698
set size(start_margin.tt) 20.71
set size(start_drop_mv.tt) 0.3875
set size(hz.tt_cold.0) 40.89
set size(hz.tt_cold.1) 60.19
set size(hz.tt_cold.2) 88.35
set size(hz.tt_cold.3) 125.1
set size(bias_na.tt_cold) 28.09
set size(n.tt_cold) 2.315
set size(gate_v.tt_cold) 0.3708
set size(branch_ua.tt_cold) 0.3623
set size(noise_uv2.tt_cold) 0.8309
set size(bias_scale.tt_cold) 0.8763
set size(start_sink_na.tt_cold) 5.109
set size(start_margin.tt_cold) 19.93
set size(start_drop_mv.tt_cold) 0.3609
set size(hz.tt_hot.0) 39.95
set size(hz.tt_hot.1) 60
set size(hz.tt_hot.2) 90.75
set size(hz.tt_hot.3) 132.4
set size(bias_na.tt_hot) 42.05
set size(n.tt_hot) 1.871
set size(gate_v.tt_hot) 0.5784
set size(branch_ua.tt_hot) 0.5392
set size(noise_uv2.tt_hot) 1.244
set size(bias_scale.tt_hot) 1.236
set size(start_sink_na.tt_hot) 6.897
set size(start_margin.tt_hot) 20.38
set size(start_drop_mv.tt_hot) 0.4609
set size(hz.ss_cold.0) 40.96
set size(hz.ss_cold.1) 60.3
set size(hz.ss_cold.2) 88.51
set size(hz.ss_cold.3) 125.2
set size(bias_na.ss_cold) 28.12
set size(n.ss_cold) 2.315
set size(gate_v.ss_cold) 0.3604
set size(branch_ua.ss_cold) 0.3627
set size(noise_uv2.ss_cold) 0.8316
set size(bias_scale.ss_cold) 0.8795
set size(start_sink_na.ss_cold) 5.138
set size(start_margin.ss_cold) 19.85
set size(start_drop_mv.ss_cold) 0.3627
set size(hz.ss_hot.0) 40.01
set size(hz.ss_hot.1) 60.13
set size(hz.ss_hot.2) 90.89
set size(hz.ss_hot.3) 132.6
set size(bias_na.ss_hot) 42.12
set size(n.ss_hot) 1.874
set size(gate_v.ss_hot) 0.5678
set size(branch_ua.ss_hot) 0.5401
set size(noise_uv2.ss_hot) 1.246
set size(bias_scale.ss_hot) 1.237
set size(start_sink_na.ss_hot) 6.913
set size(start_margin.ss_hot) 20.36
set size(start_drop_mv.ss_hot) 0.4613
set size(hz.ff_cold.0) 40.81
set size(hz.ff_cold.1) 60.08
set size(hz.ff_cold.2) 88.2
set size(hz.ff_cold.3) 125
set size(bias_na.ff_cold) 28.07
set size(n.ff_cold) 2.315
set size(gate_v.ff_cold) 0.3811
set size(branch_ua.ff_cold) 0.3621
set size(noise_uv2.ff_cold) 0.8301
set size(bias_scale.ff_cold) 0.8788
set size(start_sink_na.ff_cold) 5.113
set size(start_margin.ff_cold) 19.89
set size(start_drop_mv.ff_cold) 0.3614
set size(hz.ff_hot.0) 39.88
set size(hz.ff_hot.1) 59.87
set size(hz.ff_hot.2) 90.62
set size(hz.ff_hot.3) 132.2
set size(bias_na.ff_hot) 41.98
set size(n.ff_hot) 1.869
set size(gate_v.ff_hot) 0.589
set size(branch_ua.ff_hot) 0.5383
set size(noise_uv2.ff_hot) 1.241
set size(bias_scale.ff_hot) 1.234
set size(start_sink_na.ff_hot) 6.874
set size(start_margin.ff_hot) 20.42
set size(start_drop_mv.ff_hot) 0.4601
set size(gate_v) 0.4686
set size(vbp_v) 1.372
set size(ladder_v) 1.311
set size(n1_v) 0.4623
set size(tail_v) 0.8939
set size(awake_v) 1.8
set size(least_start_margin) 19.85
set size(worst_start_drop_mv) 0.4613
set size(da_v) 0.9632
set size(ao_v) 0.9632
set size(worst_branch_ua) 0.5401
set size(worst_gate_v) 0.3604
set size(worst_hz) 132.6
set size(worst_noise_uv2) 1.246
