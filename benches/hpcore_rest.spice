High-pass core rest of the high-pass nodes

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* The extracted netlist's ad, as, pd and ps give the junction leakage of the
* drawn diffusions on hpp and hpn; the schematic carries none.

.control
set num_threads=1
op

* Print twelve digits, so that a rest of microvolts shows on a level of 0.9 V
set numdgt=12
print v(hpp) v(hpn) v(hpref) v(xdut.g) v(xdut.s1)
.endc

.end
