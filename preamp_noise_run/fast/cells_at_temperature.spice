* eng_preamp, written by quise netlist eng_preamp from eng_preamp.tcl and eng_pair.tcl
* eng_pair, written by quise netlist eng_pair from eng_pair.tcl
.subckt eng_pair inp inn dp dn tail vdd vss
XM1 dp inp tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=128 mult=128
XM2 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=128 mult=128
XMD vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=144 mult=144
.ends eng_pair

.subckt eng_preamp inp inn outp outn cmref bias vdd vss
XPAIR inp inn outn outp tail vdd vss eng_pair
XM5 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16 m=20 mult=20
XM6 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
XM9A sa bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
XM9B sb bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
XM7 d7 cm sa sa sky130_fd_pr__pfet_01v8 w=6 l=0.5
XM8 gate cmref sb sb sky130_fd_pr__pfet_01v8 w=6 l=0.5
XM3 outn gate s3 vss sky130_fd_pr__nfet_01v8 w=6 l=8 m=10 mult=10
XM4 outp gate s4 vss sky130_fd_pr__nfet_01v8 w=6 l=8 m=10 mult=10
XM12 gate gate s12 vss sky130_fd_pr__nfet_01v8 w=6 l=8
XM13 d7 d7 s13 vss sky130_fd_pr__nfet_01v8 w=6 l=8
XRL1 outn cm vss sky130_fd_pr__res_xhigh_po_1p41 l=149.091
XRL2 cm outp vss sky130_fd_pr__res_xhigh_po_1p41 l=149.091
XRS3 s3 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=226.876
XRS4 s4 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=226.876
XRS12 s12 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=541.567
XRS13 s13 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=541.567
XRD sa sb vss sky130_fd_pr__res_xhigh_po_0p35 l=513.049
XCO1 outn vss sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
XCO2 outp vss sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
.ends eng_preamp
