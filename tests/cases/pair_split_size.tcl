# eng_pair devices for the device matching tests (hand-written case)
set size(block) eng_pair
set size(devices) {M1 M2}
set size(input_devices) {M1 M2}
set size(band_low_hz) 300
set size(band_high_hz) 5000
set size(M1.type) pfet_01v8
set size(M1.nets) {dp inp tail vdd}
set size(M1.l) 1
set size(M1.w) 24
set size(M1.id_ua) 2.5
set size(M1.vds_v) 0.9
set size(M2.type) pfet_01v8
set size(M2.nets) {dn inn tail vdd}
set size(M2.l) 1
set size(M2.w) 24
set size(M2.id_ua) 2.5
set size(M2.vds_v) 0.9
