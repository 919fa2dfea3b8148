DDA operating point and input noise

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
op
@PRINTS@

* The kit resistors carry no noise in ngspice, so this is the devices' alone
noise v(out) vdm lin 471 @BAND_LOW_HZ@ @BAND_HIGH_HZ@
setplot previous
let running = integ(inoise_spectrum ^ 2)
let inoise_total = sqrt(running[length(running) - 1])
print inoise_total
.endc

.end
