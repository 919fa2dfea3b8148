# eng_pair devices with a pseudo-resistor and an off switch for the role tests (hand-written case)
set size(block) eng_pair
set size(devices) {M1 M2 MPR MS}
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
set size(MPR.type) pfet_01v8
set size(MPR.nets) {hp g ref ref}
set size(MPR.l) 16
set size(MPR.w) 6
set size(MPR.id_ua) 0
set size(MPR.vds_v) 0
set size(MPR.role) resistor
set size(MPR.on) 1
set size(MPR.vgs_v) 0.78
set size(MS.type) pfet_01v8
set size(MS.nets) {hp fast_n ref ref}
set size(MS.l) 0.5
set size(MS.w) 1
set size(MS.id_ua) 0
set size(MS.vds_v) 0
set size(MS.role) switch
set size(MS.on) 0
set size(MS.vgs_v) 0
