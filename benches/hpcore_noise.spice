High-pass core pseudo-resistor noise

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* Test currents into the high-pass nodes, open until driven
ip_test 0 hpp dc 0 ac 0
in_test 0 hpn dc 0 ac 0

.control
set num_threads=1
op
print v(hpp) v(hpn) v(xdut.g) v(xdut.s1)
@PRINTS@

* Noise as the kit models it
noise v(hpp,hpn) vdm lin 471 @BAND_LOW_HZ@ @BAND_HIGH_HZ@
setplot previous
let running = integ(onoise_spectrum ^ 2)
let kit_v2 = running[length(running) - 1]
print kit_v2

* 4kT gds of each pseudo-resistor through the node's own transimpedance
alter vdm ac = 0
alter ip_test ac = 1
ac lin 471 @BAND_LOW_HZ@ @BAND_HIGH_HZ@
let zp = mag(v(hpp) - v(hpn))
let running = integ(zp ^ 2)
let zp_v2 = running[length(running) - 1]
print zp_v2
alter ip_test ac = 0
alter in_test ac = 1
ac lin 471 @BAND_LOW_HZ@ @BAND_HIGH_HZ@
let zn = mag(v(hpp) - v(hpn))
let running = integ(zn ^ 2)
let zn_v2 = running[length(running) - 1]
print zn_v2
.endc

.end
