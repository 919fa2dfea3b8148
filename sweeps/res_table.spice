Resistance of the xhigh_po resistors, corner @CORNER@

* Models
.lib @KIT@/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMPERATURE@

* Resistors, one per model and length
* Each resistor has its own source on r0, while r1 and sub sit at 0 V. The
* kit takes its substrate term from v(sub, r1), so that term stays at 1.
@RESISTORS@

.control
* Keep one thread so several decks can run side by side
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
set resistors = ( @NAMES@ )
set lengths = ( @LENGTH_NAMES@ )

op
set operating = $curplot

* Take each resistance from its applied voltage and source current
* Fill every slot with -1 first so a missed length cannot pass as a value.
compose l_um values @LENGTHS@
foreach resistor $resistors
  let {$resistor}_r_ohm = l_um * 0 - 1
  let index = 0
  foreach length $lengths
    let {$resistor}_r_ohm[index] = v(top_{$resistor}_{$length}) / abs(v{$resistor}_{$length}#branch)
    let index = index + 1
  end
end

* Write one file per resistor, one row per length
* The operating-point plot has no scale, so each file gets a plot of its own
* with the lengths as scale.
foreach resistor $resistors
  setplot new
  let l_um = {$operating}.l_um
  setscale l_um
  let r_ohm = {$operating}.{$resistor}_r_ohm
  wrdata {$resistor}.dat r_ohm
end
.endc

.end
