DDA feedback loop at both gain settings

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

vinject inject 0 dc 0 ac 1

* Gate of MB1, which the break moves off fb
cgate xdut.fb 0 @PAIR_CGG_PF@p

.control
set num_threads=1
@SWEEPS@
.endc

.end
