* eng_hpcore as a layout extracts it, cut down to a few fingers of each
* device, with dummies beside the matched groups and some fingers drawn
* source first (hand-written case)
.subckt eng_hpcore inp inn hpp hpn hpref hpsel1 hpsel0 fast ibias vdd vss
X0 s1 s1 s1 s1 sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=8
X1 n1 g s1 s1 sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=8
X2 s1 g n1 s1 sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=8
X3 n1 g s1 s1 sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=8
X4 vbp vbp vbp vbp sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=8
X5 g g vbp vbp sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=8
X6 vbp g g vbp sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=8
X7 g g vbp vbp sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=8
X8 hpref hpref hpref hpref sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=16
X9 hpp g hpref hpref sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=16
X10 hpref g hpn hpref sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=16
X11 hpref g hpp hpref sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=16
X12 hpn g hpref hpref sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=16
X13 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=8
X14 n1 n1 vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=8
X15 g n1 vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=8
X16 vss n1 s1 vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=8
X17 da s1 tail vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X18 ao hpref tail vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X19 da da vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X20 ao da vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X21 ibias ibias ibias vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=8
X22 tail ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=8
X23 vss ibias ibias vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=8
X24 vss ibias awake vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=16
X25 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=1
X26 vbp ao vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=1
X27 vdd ao vbp vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X28 awake ao vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X29 vdd ao awake vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
X30 n1 awake vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X31 m0 sel0_p t3 vbp sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X32 t2 sel0_n m0 vbp sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X33 m1 sel0_p t1 vbp sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X34 m1 sel0_n t0 vbp sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X35 vbp sel1_n m1 vbp sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X36 m0 sel1_p vbp vbp sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X37 hpp fast_n hpref hpref sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X38 hpref fast_n hpn hpref sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X39 sel1_n hpsel1 vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X40 sel1_n hpsel1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X41 sel1_p sel1_n vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X42 sel1_p sel1_n vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X43 sel0_n hpsel0 vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X44 sel0_n hpsel0 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X45 sel0_p sel0_n vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X46 sel0_p sel0_n vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X47 fast_n fast vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X48 fast_n fast vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X49 t0 s1 vss sky130_fd_pr__res_xhigh_po_0p35 l=239.47
X50 t1 t0 vss sky130_fd_pr__res_xhigh_po_0p35 l=97.19
X51 t2 t1 vss sky130_fd_pr__res_xhigh_po_0p35 l=150.17
X52 t3 t2 vss sky130_fd_pr__res_xhigh_po_0p35 l=214.03
X53 hpp inp sky130_fd_pr__cap_mim_m3_1 l=24.96 w=30
X54 hpp inp sky130_fd_pr__cap_mim_m3_1 l=24.96 w=30
X55 hpn inn sky130_fd_pr__cap_mim_m3_1 l=24.96 w=30
X56 hpn inn sky130_fd_pr__cap_mim_m3_1 l=24.96 w=30
X57 ao vbp sky130_fd_pr__cap_mim_m3_1 l=29.12 w=30
C0 s1 vss 3.1e-13
C1 g vss 1.62e-14
C2 vbp vss 1.1e-13
C3 hpp vss 2.4e-14
C4 hpn vss 2.4e-14
C5 g hpp 2.1e-16
.ends eng_hpcore
