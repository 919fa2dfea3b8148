Signal chain distortion

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
@SOLVE@
@PRINTS@

* Let the high-pass nodes settle for some eight time constants of the
* highest setting, then keep the whole record
tran 1u @STOP_S@ 0 1u
let vout = v(out)
wrdata @FOLDER@/thd.dat vout
.endc

.end
