* High-pass core testbench fixture

* Supplies and the reference level
* The bias current comes from a supply of its own, so vdut carries the cell's alone.
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0
vhpref hpref 0 @HPREF_SOURCE@
ibias vdd_bench ibias @IBIAS_A@

* Preamplifier outputs about their rest level
* Differential drive dm, common-mode drive cm.
vdm dm 0 @DM_SOURCE@
vcm cm 0 dc 0 ac 0
binp inp 0 v = @IN_CM_V@ + 0.5 * v(dm) + v(cm)
binn inn 0 v = @IN_CM_V@ - 0.5 * v(dm) + v(cm)

* DDA inputs on the high-pass nodes
cnode_p hpp 0 @NODE_PF@p
cnode_n hpn 0 @NODE_PF@p

* Cut-off code and fast, at 1.8 V CMOS levels
vsel1 hpsel1 0 @SEL1_V@
vsel0 hpsel0 0 @SEL0_V@
vfast fast 0 0

xdut inp inn hpp hpn hpref hpsel1 hpsel0 fast ibias vdd vss eng_hpcore

* Start the bias loop away from its zero-current state
* A gmin below ngspice's default keeps the solver from a false point where
* s1 sits near 4 V and vbp below ground, which some mismatch samples reached
* in its hspice mode. The benches refuse such a point all the same.
.option gmin=1e-14
.nodeset v(xdut.g)=@GATE_V@ v(xdut.s1)=@HPREF_V@ v(xdut.vbp)=@VBP_V@ v(xdut.n1)=@N1_V@ v(xdut.ao)=@AO_V@
+ v(xdut.awake)=@AWAKE_V@
