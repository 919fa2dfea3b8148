* Input pair with split fingers, reversed fingers, dummies and parasitics
* (hand-written case for the device matching tests)
.subckt eng_pair inp inn dp dn tail vdd vss
X0 dp inp tail vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=1
X1 tail inp dp__2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1
X2 dp inp tail vdd sky130_fd_pr__pfet_01v8
+ w=12 l=1
X3 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=2
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1
X5 vdd tail vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1
R0 tail tail__2 12.5
C0 dp vss 1.2f
Cw1 dn inn 6.8e-14
.ends eng_pair
