Front end start-up from a supply ramp

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* Ramp the supply from 0 V with every node at 0 V
vdd vdd 0 pwl(0 0 @RAMP_S@ {vdd})

.control
set num_threads=1
save @SAVES@
tran @STEP_S@ @STOP_S@ 0 @MAX_STEP_S@ uic
rusage trantime tranpoints
@PRINTS@
.endc

.end
