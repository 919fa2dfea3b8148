Preamplifier operating point

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
op
@PRINTS@

* Differential gain at the signal frequency, to refer the offset to the input
ac lin 1 @SIGNAL_HZ@ @SIGNAL_HZ@
let vod = v(outp) - v(outn)
let adm = vm(vod)
print adm
.endc

.end
