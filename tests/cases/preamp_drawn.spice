* eng_preamp as a layout extracts it, cut down to one device of each role
* and the tail in two (hand-written case)
.subckt eng_preamp inp inn outp outn cmref bias vdd vss
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
X1 outp inn tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1
X2 tail inp outn vdd sky130_fd_pr__pfet_01v8 w=6 l=1
X3 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
X4 vdd bias tail vdd sky130_fd_pr__pfet_01v8 w=12 l=16
X5 sa bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
X6 sb bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
X7 outn gate s3 vss sky130_fd_pr__nfet_01v8 w=6 l=8
X8 s4 gate outp vss sky130_fd_pr__nfet_01v8 w=6 l=8
X9 d7 cm sa sa sky130_fd_pr__pfet_01v8 w=6 l=0.5
X10 gate cmref sb sb sky130_fd_pr__pfet_01v8 w=6 l=0.5
X11 outn cm vss sky130_fd_pr__res_xhigh_po_1p41 l=149.83
.ends
