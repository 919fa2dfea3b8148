Preamplifier input noise

.include /work/main/preamp_noise_run/header.spice
.include /work/main/preamp_noise_run/fast/cells_at_temperature.spice
.include /work/main/preamp_noise_run/fast/preamp_fixture.spice

* Noise generators for the kit resistors, open until their values are set
xrep_rl1 rep_rl1 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=149.091
vrep_rl1 rep_rl1 0 0.1
rgen_rl1 gen_rl1 0 1e15
vgen_rl1 gen_rl1 0 0
fgen_rl1 outn xdut.cm vgen_rl1 1
xrep_rl2 rep_rl2 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=149.091
vrep_rl2 rep_rl2 0 0.1
rgen_rl2 gen_rl2 0 1e15
vgen_rl2 gen_rl2 0 0
fgen_rl2 xdut.cm outp vgen_rl2 1
xrep_rs3 rep_rs3 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=226.876
vrep_rs3 rep_rs3 0 0.1
rgen_rs3 gen_rs3 0 1e15
vgen_rs3 gen_rs3 0 0
fgen_rs3 xdut.s3 vss vgen_rs3 1
xrep_rs4 rep_rs4 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=226.876
vrep_rs4 rep_rs4 0 0.1
rgen_rs4 gen_rs4 0 1e15
vgen_rs4 gen_rs4 0 0
fgen_rs4 xdut.s4 vss vgen_rs4 1
xrep_rs12 rep_rs12 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=541.567
vrep_rs12 rep_rs12 0 0.1
rgen_rs12 gen_rs12 0 1e15
vgen_rs12 gen_rs12 0 0
fgen_rs12 xdut.s12 vss vgen_rs12 1
xrep_rs13 rep_rs13 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=541.567
vrep_rs13 rep_rs13 0 0.1
rgen_rs13 gen_rs13 0 1e15
vgen_rs13 gen_rs13 0 0
fgen_rs13 xdut.s13 vss vgen_rs13 1
xrep_rd rep_rd 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=513.049
vrep_rd rep_rd 0 0.1
rgen_rd gen_rd 0 1e15
vgen_rd gen_rd 0 0
fgen_rd xdut.sa xdut.sb vgen_rd 1

.control
set num_threads=1
op
print v(outp) v(outn)
set operating = $curplot
let r_rl1 = -0.1 / i(vrep_rl1)
print r_rl1
let r_rl2 = -0.1 / i(vrep_rl2)
print r_rl2
let r_rs3 = -0.1 / i(vrep_rs3)
print r_rs3
let r_rs4 = -0.1 / i(vrep_rs4)
print r_rs4
let r_rs12 = -0.1 / i(vrep_rs12)
print r_rs12
let r_rs13 = -0.1 / i(vrep_rs13)
print r_rs13
let r_rd = -0.1 / i(vrep_rd)
print r_rd

* The devices alone
* Integrate the spectra here, because ngspice's own integral turns to nan
* for a source that the symmetry keeps out of the differential output.
noise v(outp,outn) vdm lin 471 300 5000 1
setplot previous
let gain_squared = (onoise_spectrum / inoise_spectrum) ^ 2
let running = integ(inoise_spectrum ^ 2)
let fet_noise_v2 = running[length(running) - 1]
print fet_noise_v2
let running = integ((onoise.m.xdut.xpair.xm1.msky130_fd_pr__pfet_01v8 ^ 2 + onoise.m.xdut.xpair.xm2.msky130_fd_pr__pfet_01v8 ^ 2) / gain_squared)
let pair_noise_v2 = running[length(running) - 1]
print pair_noise_v2

* The devices and the resistors
setplot $operating
alter rgen_rl1 = $&r_rl1
alter rgen_rl2 = $&r_rl2
alter rgen_rs3 = $&r_rs3
alter rgen_rs4 = $&r_rs4
alter rgen_rs12 = $&r_rs12
alter rgen_rs13 = $&r_rs13
alter rgen_rd = $&r_rd
noise v(outp,outn) vdm lin 471 300 5000
setplot previous
let running = integ(inoise_spectrum ^ 2)
let noise_v2 = running[length(running) - 1]
print noise_v2
.endc

.end
