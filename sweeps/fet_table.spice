gm/ID characterisation of @MODEL@, corner @CORNER@

* Models
.lib @KIT@/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMPERATURE@

* Bias
* The gate and drain sources are oriented by polarity (NMOS: g s and dd s,
* PMOS: s g and s dd), so the swept values are the magnitudes VGS and VDS.
* The gate source carries the ac drive that the noise analysis needs.
vbody s 0 @SOURCE_V@
vgs @GATE_NODES@ 0 ac 1
vds @DRAIN_NODES@ 0.3

* Drain load
* The noise analysis reports only node voltages, so the drains meet the vds
* source through 1 ohm and their noise currents appear across it as volts.
* The resistor is noiseless, so only the devices contribute. At the largest
* currents it drops up to about 4 mV, in the dc sweep and the noise runs
* alike, and the devices' summed output conductance (up to about 6 mS) takes
* about 1 % of the noise power.
rload dd d 1 noisy=0

* Devices, one per length
* All lengths share one netlist so the model library is loaded once; the
* gate source is ideal and the drain load small, so the devices barely load
* each other.
@DEVICES@

.control
* Keep one thread so several decks can run side by side
set num_threads=1
set instances = ( @INSTANCES@ )
set wr_singlescale
set wr_vecnames
option numdgt=10

* Save only node voltages and operating-point values
save g d dd s
foreach name $instances
  save @m.x{$name}.m@MODEL@[id] @m.x{$name}.m@MODEL@[gm]
  save @m.x{$name}.m@MODEL@[gds] @m.x{$name}.m@MODEL@[vth]
  save @m.x{$name}.m@MODEL@[cgg] @m.x{$name}.m@MODEL@[gmbs]
end

* Sweep VGS at each VDS
dc vgs 0 1.8 0.01 vds 0.1 1.3 0.2

* Write one file per length
* Geometry comes from the instance so the files name the length and width
* that were simulated.
foreach name $instances
  let l_um = @m.x{$name}.m@MODEL@[l] * 1e6 + 0 * v(g)
  let w_um = @m.x{$name}.m@MODEL@[w] * 1e6 + 0 * v(g)
  let vgs_v = abs(v(g) - v(s))
  * Take the applied drain voltage, which stays on the sweep value
  let vds_v = abs(v(dd) - v(s))
  let id_a = abs(@m.x{$name}.m@MODEL@[id])
  let gm_s = @m.x{$name}.m@MODEL@[gm]
  let gds_s = @m.x{$name}.m@MODEL@[gds]
  let vth_v = abs(@m.x{$name}.m@MODEL@[vth])
  let cgg_f = abs(@m.x{$name}.m@MODEL@[cgg])
  let gmb_s = @m.x{$name}.m@MODEL@[gmbs]
  wrdata {$name}.dat l_um w_um vds_v vgs_v id_a gm_s gds_s vth_v cgg_f gmb_s
end

* Clear the save list
* The noise analysis honours it too, and would store none of the per-source
* densities under the dc sweep's list.
delete all

* Collect results in a plot of their own
* Fill every slot with -1 so a point the loop missed cannot pass as a density.
setplot new
set results = $curplot
let drain_points = 7
let gate_points = 181
let sample = vector(drain_points * gate_points)
setscale sample
let vds_v = sample * 0 - 1
let vgs_v = sample * 0 - 1
let low_hz = sample * 0 - 1
let high_hz = sample * 0 - 1
foreach name $instances
  let {$name}_thermal = sample * 0 - 1
  let {$name}_flicker_low = sample * 0 - 1
  let {$name}_flicker_high = sample * 0 - 1
end

* Run the noise analysis at each dc point
* Each bias comes from a whole-number index so it lands on the dc sweep value
* instead of drifting with repeated addition.
let index = 0
let drain_index = 0
while drain_index < drain_points
  let gate_index = 0
  while gate_index < gate_points
    let vds_now = 0.1 + drain_index * 0.2
    let vgs_now = gate_index * 0.01
    alter vds dc = vds_now
    alter vgs dc = vgs_now
    noise v(d) vgs lin 2 1 1000 1

    * Find the spectra plot, one before the integrated plot
    set integrated = $curplot
    setplot previous
    set spectra = $curplot
    setplot $results

    * Store the squared drain densities, V^2/Hz across 1 ohm, so A^2/Hz
    let vds_v[index] = vds_now
    let vgs_v[index] = vgs_now
    let low_hz[index] = {$spectra}.frequency[0]
    let high_hz[index] = {$spectra}.frequency[1]
    foreach name $instances
      let {$name}_thermal[index] = {$spectra}.onoise.m.x{$name}.m@MODEL@.id[0] ^ 2
      let {$name}_flicker_low[index] = {$spectra}.onoise.m.x{$name}.m@MODEL@.1overf[0] ^ 2
      let {$name}_flicker_high[index] = {$spectra}.onoise.m.x{$name}.m@MODEL@.1overf[1] ^ 2
    end

    * Drop the noise plots so memory stays flat over the sweep
    destroy $spectra $integrated
    let index = index + 1
    let gate_index = gate_index + 1
  end
  let drain_index = drain_index + 1
end

* Write one noise file per length
foreach name $instances
  let thermal_a2_hz = {$name}_thermal
  let flicker_low_a2_hz = {$name}_flicker_low
  let flicker_high_a2_hz = {$name}_flicker_high
  wrdata {$name}.noise.dat vds_v vgs_v low_hz high_hz thermal_a2_hz flicker_low_a2_hz flicker_high_a2_hz
end
.endc

.end
