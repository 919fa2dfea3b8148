Preamplifier gain and common-mode rejection

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
op
print v(outp) v(outn)

* Differential drive
ac dec 40 10 10meg
let vod = v(outp) - v(outn)
meas ac adm find vm(vod) at=@SIGNAL_HZ@
let edge = adm / sqrt(2)
meas ac upper_hz when vm(vod)=edge fall=1

* Common-mode drive, read as the differential output it leaves
alter vdm ac = 0
alter vcm ac = 1
ac dec 40 10 10meg
let vod = v(outp) - v(outn)
meas ac acm find vm(vod) at=@SIGNAL_HZ@
.endc

.end
