* Bias block testbench fixture

* Supply and the cells' bias inputs
vdut vdd 0 {vdd}
vss vss 0 0
xm6 pre_bias pre_bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
xmd dda_bias dda_bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=8
xma6 hp_bias hp_bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=8

* Most load the mid port may see, and the DDA's string to a still out
cmid mid 0 @MID_LOAD_PF@p
rstring mid 0 @STRING_OHM@

.option gmin=1e-14
.nodeset v(xdut.vp)=@VP_V@ v(xdut.vn)=@VN_V@ v(xdut.pr)=@PR_V@
