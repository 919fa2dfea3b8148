DDA distortion

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
op
print v(out) v(xdut.x) v(xdut.y)

* A step of 1 us keeps the tenth harmonic at over 60 points a period
tran 1u @STOP_S@ 0 1u
let vout = v(out)
wrdata @FOLDER@/thd.dat vout
.endc

.end
