Signal chain response at each setting

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
@SWEEPS@
.endc

.end
