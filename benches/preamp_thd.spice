Preamplifier distortion

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1

* A step of 1 us keeps the tenth harmonic at over 60 points a period
tran 1u @STOP_S@ 0 1u
let vod = v(outp) - v(outn)
wrdata @FOLDER@/thd.dat vod

* The same with the electrode offset that the THD limit allows
alter voff dc = @OFFSET_V@
tran 1u @STOP_S@ 0 1u
let vod = v(outp) - v(outn)
wrdata @FOLDER@/thd_offset.dat vod
.endc

.end
