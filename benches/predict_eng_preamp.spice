Preamplifier operating point and input noise

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
op
@PRINTS@

* Integrate the spectrum here, because ngspice's own integral turns to nan
* for a source that the symmetry keeps out of the differential output.
noise v(outp,outn) vdm lin 471 @BAND_LOW_HZ@ @BAND_HIGH_HZ@
setplot previous
let running = integ(inoise_spectrum ^ 2)
let inoise_total = sqrt(running[length(running) - 1])
print inoise_total
.endc

.end
