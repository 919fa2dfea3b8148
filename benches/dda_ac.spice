DDA closed-loop response at both gain settings

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
@SWEEPS@
.endc

.end
