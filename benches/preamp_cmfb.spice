Preamplifier common-mode feedback loop

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
print v(outp) v(outn)
ac dec 40 1 10meg
let loop = -v(xdut.cm) / v(xdut.cm_loop)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac low_gain_db find loop_db at=10
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
.endc

.end
