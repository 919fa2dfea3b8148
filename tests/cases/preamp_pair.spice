* eng_preamp with its pair as a subcircuit, as quise netlist writes it,
* cut down to one device of each role (hand-written case)
.subckt eng_pair inp inn dp dn tail vdd vss
XM1 dp inp tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=128 mult=128
XM2 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=128 mult=128
XMD vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=144 mult=144
.ends eng_pair

.subckt eng_preamp inp inn outp outn cmref bias vdd vss
XPAIR inp inn outn outp tail vdd vss eng_pair
XM5 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16 m=20 mult=20
XM9A sa bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
XM9B sb bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
XM7 d7 cm sa sa sky130_fd_pr__pfet_01v8 w=6 l=0.5
XM3 outn gate s3 vss sky130_fd_pr__nfet_01v8 w=6 l=8 m=10 mult=10
XM4 outp gate s4 vss sky130_fd_pr__nfet_01v8 w=6 l=8 m=10 mult=10
.ends eng_preamp
