Front end distortion

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
@RUNS@
.endc

.end
