* eng_pair devices without their subcircuit line
XM1 dp inp tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=128
XM2 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=128
.ends eng_pair
