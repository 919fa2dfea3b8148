* Preamplifier testbench fixture

* Supplies and references
* The stand-in bias has a supply of its own, so vdut carries the cell's alone.
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0
vref ref 0 @REF_V@
vcmref cmref 0 @OUT_CM_V@
vhpref hpref 0 @HPREF_V@

* Next stage, its coupling capacitors and high-pass nodes
@LOAD_LINES@

* Beta multiplier at the pair's current density, in place of the bias block
* The wide device sits in a well of its own, and a nodeset starts the loop
* away from its zero-current state.
xmba pa pa vdd_bench vdd_bench sky130_fd_pr__@MULTIPLIER.DEVICE@ w=@MULTIPLIER.W@ l=@MULTIPLIER.L@
xmbb nb pa rb rb sky130_fd_pr__@MULTIPLIER.DEVICE@ w=@MULTIPLIER.W@ l=@MULTIPLIER.L@ m=@MULTIPLIER.K@ mult=@MULTIPLIER.K@
xrb vdd_bench rb vss sky130_fd_pr__res_@MULTIPLIER.RESISTOR@ l=@MULTIPLIER.R_L@
xmna pa nb vss vss sky130_fd_pr__@MULTIPLIER.MIRROR_DEVICE@ w=@MULTIPLIER.MIRROR_W@ l=@MULTIPLIER.MIRROR_L@
xmnb nb nb vss vss sky130_fd_pr__@MULTIPLIER.MIRROR_DEVICE@ w=@MULTIPLIER.MIRROR_W@ l=@MULTIPLIER.MIRROR_L@
xmnc bias nb vss vss sky130_fd_pr__@MULTIPLIER.MIRROR_DEVICE@ w=@MULTIPLIER.MIRROR_W@ l=@MULTIPLIER.MIRROR_L@
.nodeset v(nb)=0.6 v(pa)=1.0

* Inputs about the electrode reference
* Differential drive dm, common-mode drive cm and a dc offset off.
vdm dm 0 @DM_SOURCE@
vcm cm 0 dc 0 ac 0
voff off 0 @OFF_SOURCE@
binp inp 0 v = v(ref) + 0.5 * (v(dm) + v(off)) + v(cm)
binn inn 0 v = v(ref) - 0.5 * (v(dm) + v(off)) + v(cm)

xdut inp inn outp outn cmref bias vdd vss @DUT_EXTRA@ eng_preamp

* Start the operating point near the sized one
* The kit's poly resistor bodies vary with the voltage across them, and from a
* poor first guess ngspice can settle where a sink's source sits at some 1e8 V.
.nodeset v(outp)=@OUT_CM_V@ v(outn)=@OUT_CM_V@ v(xdut.cm)=@OUT_CM_V@ v(xdut.tail)=@TAIL_V@
.nodeset v(xdut.s3)=@SINK_DROP_V@ v(xdut.s4)=@SINK_DROP_V@ v(xdut.gate)=@GATE_V@
