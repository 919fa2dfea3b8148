* Preamplifier testbench fixture

* Supplies and references
* The stand-in bias has a supply of its own, so vdut carries the cell's alone.
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0
vref ref 0 0.45
vcmref cmref 0 0.60
vhpref hpref 0 1.25

* Next stage, its coupling capacitors and high-pass nodes
cload_p outp hpref 20p
cload_n outn hpref 20p

* Beta multiplier at the pair's current density, in place of the bias block
* The wide device sits in a well of its own, and a nodeset starts the loop
* away from its zero-current state.
xmba pa pa vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=78 l=1
xmbb nb pa rb rb sky130_fd_pr__pfet_01v8 w=78 l=1 m=8 mult=8
xrb vdd_bench rb vss sky130_fd_pr__res_xhigh_po_1p41 l=255.027
xmna pa nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=8
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=8
xmnc bias nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=8
.nodeset v(nb)=0.6 v(pa)=1.0

* Inputs about the electrode reference
* Differential drive dm, common-mode drive cm and a dc offset off.
vdm dm 0 dc 0 ac 1
vcm cm 0 dc 0 ac 0
voff off 0 dc 0
binp inp 0 v = v(ref) + 0.5 * (v(dm) + v(off)) + v(cm)
binn inn 0 v = v(ref) - 0.5 * (v(dm) + v(off)) + v(cm)

xdut inp inn outp outn cmref bias vdd vss  eng_preamp

* Start the operating point near the sized one
* The kit's poly resistor bodies vary with the voltage across them, and from a
* poor first guess ngspice can settle where a sink's source sits at some 1e8 V.
.nodeset v(outp)=0.60 v(outn)=0.60 v(xdut.cm)=0.60 v(xdut.tail)=1.257
.nodeset v(xdut.s3)=0.2 v(xdut.s4)=0.2 v(xdut.gate)=0.7503
