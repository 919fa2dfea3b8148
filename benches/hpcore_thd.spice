High-pass core distortion

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* A tighter tolerance than ngspice's default, which fails to start the record
* at tt_cold once the pseudo-resistors follow the exponential law
.option reltol=1e-4

.control
set num_threads=1
op
print v(hpp) v(hpn) v(xdut.g) v(xdut.s1)
@PRINTS@

* Let the high-pass node settle for some eight time constants, then keep
* the whole record
tran 1u @STOP_S@ 0 1u
let vod = v(hpp) - v(hpn)
wrdata @FOLDER@/thd.dat vod
.endc

.end
