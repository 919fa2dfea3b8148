Mid follower loop and output impedance

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

xdut ref cmref mid hpref pre_bias hp_bias dda_bias vdd vss inject eng_bias
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
print v(mid) v(xdut.tmid)
ac dec 50 10 100meg
let loop = -v(mid) / v(xdut.mid_loop)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac unity_hz when loop_db = 0
meas ac unity_phase find loop_phase when loop_db = 0
meas ac loop_1k_db find loop_db at = 1e3
let margin_deg = 180 + unity_phase
print margin_deg

.endc

.end
