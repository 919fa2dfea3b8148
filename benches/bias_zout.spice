Mid follower output impedance

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

xdut ref cmref mid hpref pre_bias hp_bias dda_bias vdd vss eng_bias
itest 0 mid dc 0 ac 1

.control
set num_threads=1
op
print v(mid) v(xdut.tmid)
ac lin 3 900 1.1e3
let zout = mag(v(mid))
meas ac zout_1k_ohm find zout at = 1e3
.endc

.end
