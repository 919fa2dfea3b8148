Front end operating point

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
@SOLVE@
@PRINTS@
.endc

.end
