* High-pass nodes with MIM units and extracted capacitors
.subckt node_case inp inn hpp hpn g vss
XCA hpp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.49 m=12 mult=12
XC1 hpn inn sky130_fd_pr__cap_mim_m3_1 l=27.49 w=30
XC2 inn hpn sky130_fd_pr__cap_mim_m3_1 w=20 l=10
XC3 hpn vss sky130_fd_pr__cap_mim_m3_1
+ w=10 l=10
XD inp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.49
XM1 spare g hpp vss sky130_fd_pr__nfet_01v8 w=6 l=1
C1 hpp inp 7.6e-14
C2 hpn inn 76.4f
C3 hpp hpn 4.3e-14
C4 g hpp 6.1f
C5 hpp__1 vss 2f
C6 hpn hpn 1p
.ends node_case

* A capacitor value that cannot be read
.subckt node_garbled hpp inp
XCA hpp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.49 m=12 mult=12
C1 hpp inp 7.6e-l4
.ends node_garbled
