Input pair operating point and input noise

.include @HEADER@
.include @NETLIST@

* Supply and tail
vdd vdd 0 {vdd}
vss vss 0 0
itail vdd tail {(@M1.id_ua@ + @M2.id_ua@) * 1e-6}

* Inputs at the electrode reference, driven differentially
vref ref 0 0.45
vin drive 0 dc 0 ac 1
eplus inp ref drive 0 0.5
eminus inn ref drive 0 -0.5

* Drains held at the sized VSD below the tail
* Each drain current is sensed in its source and turned into an output
* voltage by a noiseless 1 MOhm transresistance.
efollow_p hold_p 0 tail 0 1
efollow_n hold_n 0 tail 0 1
vsense_p hold_p dp @M1.vds_v@
vsense_n hold_n dn @M2.vds_v@
hout_p outp 0 vsense_p 1e6
hout_n outn 0 vsense_n 1e6

xdut inp inn dp dn tail vdd vss eng_pair

.control
set num_threads=1
op
@PRINTS@
* A linear sweep ends exactly on the band edge, where a decade sweep stops short
noise v(outp,outn) vin lin 471 @BAND_LOW_HZ@ @BAND_HIGH_HZ@
setplot noise2
print inoise_total
.endc

.end
