Preamplifier distortion

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
op
print v(outp) v(outn)

* A step of 1 us keeps the tenth harmonic at over 60 points a period
* The electrode offset that the THD limit allows steps in halfway, so both
* records share one operating point.
tran 1u @STOP_S@ 0 1u
let vod = v(outp) - v(outn)
wrdata @FOLDER@/thd.dat vod
.endc

.end
