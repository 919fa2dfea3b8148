gm/ID characterisation of @MODEL@, corner @CORNER@

* Models
.lib @KIT@/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMPERATURE@

* Bias
* The gate and drain sources are oriented by polarity (NMOS: g s and d s,
* PMOS: s g and s d), so the swept values are the magnitudes VGS and VDS.
vbody s 0 @SOURCE_V@
vgs @GATE_NODES@ 0
vds @DRAIN_NODES@ 0.3

* Devices, one per length
* All lengths share one netlist so the model library is loaded once; the
* gate and drain sources are ideal, so the devices do not load each other.
xl0p5 d g s s @MODEL@ w=6 l=0.5 nf=1
xl1 d g s s @MODEL@ w=6 l=1 nf=1
xl2 d g s s @MODEL@ w=6 l=2 nf=1
xl4 d g s s @MODEL@ w=6 l=4 nf=1
xl8 d g s s @MODEL@ w=6 l=8 nf=1

.control
* Keep one thread so several decks can run side by side
set num_threads=1
set instances = ( l0p5 l1 l2 l4 l8 )
set wr_singlescale
set wr_vecnames
option numdgt=10

* Save only node voltages and operating-point values
save g d s
foreach name $instances
  save @m.x{$name}.m@MODEL@[id] @m.x{$name}.m@MODEL@[gm]
  save @m.x{$name}.m@MODEL@[gds] @m.x{$name}.m@MODEL@[vth]
end

* Sweep VGS at each VDS
dc vgs 0 1.8 0.01 vds 0.3 0.9 0.6

* Write one file per length
* Geometry comes from the instance so the files name the length and width
* that were simulated.
foreach name $instances
  let l_um = @m.x{$name}.m@MODEL@[l] * 1e6 + 0 * v(g)
  let w_um = @m.x{$name}.m@MODEL@[w] * 1e6 + 0 * v(g)
  let vgs_v = abs(v(g) - v(s))
  let vds_v = abs(v(d) - v(s))
  let id_a = abs(@m.x{$name}.m@MODEL@[id])
  let gm_s = @m.x{$name}.m@MODEL@[gm]
  let gds_s = @m.x{$name}.m@MODEL@[gds]
  let vth_v = abs(@m.x{$name}.m@MODEL@[vth])
  wrdata {$name}.dat l_um w_um vds_v vgs_v id_a gm_s gds_s vth_v
end
.endc

.end
