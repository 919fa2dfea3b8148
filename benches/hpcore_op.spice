High-pass core operating point and bias loop step

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
op
@PRINTS@

* Step hpref by 10 mV and follow the source of MP1, at the highest setting
* and then at the lowest, where the ladder's pole into s1 is lowest
tran 0.2u @STOP_S@ 0 0.2u
let s1 = v(xdut.s1)
meas tran s1_peak_top max s1 from=@STEP_S@ to=@STOP_S@
meas tran s1_final_top find s1 at=@FINAL_S@
meas tran s1_start_top find s1 at=@STEP_S@
print s1_peak_top s1_final_top s1_start_top
alter vsel1 dc = 0
alter vsel0 dc = 0
tran 0.2u @STOP_S@ 0 0.2u
let s1 = v(xdut.s1)
meas tran s1_peak_low max s1 from=@STEP_S@ to=@STOP_S@
meas tran s1_final_low find s1 at=@FINAL_S@
meas tran s1_start_low find s1 at=@STEP_S@
print s1_peak_low s1_final_low s1_start_low
.endc

.end
