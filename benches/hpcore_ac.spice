High-pass core response at each cut-off setting

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
@SWEEPS@
.endc

.end
