* DDA testbench fixture

* Supplies, references and the bias current
* The bias current comes from a supply of its own, so vdut carries the cell's alone.
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0
vmid mid 0 @MID_V@
ibias vdd_bench ibias @IBIAS_A@
vgain gain 0 @GAIN_V@

* High-pass nodes about hpref
* Differential drive dm, common-mode drive cm.
vdm dm 0 @DM_SOURCE@
vcm cm 0 dc 0 ac 0
bhpp hpp 0 v = @HPREF_V@ + 0.5 * v(dm) + v(cm)
bhpn hpn 0 v = @HPREF_V@ - 0.5 * v(dm) + v(cm)

* Input of the next stage
cload out 0 @LOAD_PF@p

xdut hpp hpn out mid gain ibias vdd vss @DUT_EXTRA@ eng_dda

* Start the operating point near the sized one
.nodeset v(out)=@MID_V@ v(xdut.x)=@X_V@ v(xdut.y)=@Y_V@ v(xdut.ta)=@TA_V@ v(xdut.tb)=@TB_V@
