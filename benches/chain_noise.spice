Signal chain input noise

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

* Noise generators for the kit resistors, open until their values are set
@GENERATORS@

.control
set num_threads=1
@SOLVE@
@PRINTS@
set operating = $curplot
@GENERATOR_VALUES@

* The devices alone
* Integrate the spectra here, because ngspice's own integral turns to nan
* for a source that the preamplifier's symmetry keeps out of its output.
noise v(out) vdm lin 471 @PRE.BAND_LOW_HZ@ @PRE.BAND_HIGH_HZ@
setplot previous
let running = integ(inoise_spectrum ^ 2)
let fet_noise_v2 = running[length(running) - 1]
print fet_noise_v2

* The devices and the resistors
setplot $operating
@GENERATOR_ALTERS@
noise v(out) vdm lin 471 @PRE.BAND_LOW_HZ@ @PRE.BAND_HIGH_HZ@
setplot previous
let running = integ(inoise_spectrum ^ 2)
let noise_v2 = running[length(running) - 1]
print noise_v2
.endc

.end
