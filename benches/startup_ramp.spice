Front end start-up from a supply ramp

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* Ramp the supply from 0 V with every node at 0 V
* The channel's logic holds fast with the supply and releases it once the
* front end is up, so the high-pass nodes start on hpref.
vdd vdd 0 pwl(0 0 @RAMP_S@ {vdd})
vfast fast 0 pwl(0 0 @RAMP_S@ {vdd} @RELEASE_S@ {vdd} @RELEASED_S@ 0)

.control
set num_threads=1
save @SAVES@
tran @STEP_S@ @STOP_S@ 0 @MAX_STEP_S@ uic
rusage trantime tranpoints
@PRINTS@
.endc

.end
