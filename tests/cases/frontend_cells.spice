* Front end cells for the bench tests, without the DDA's bias diode
.subckt eng_preamp inp inn outp outn cmref bias vdd vss
XM6 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=16
.ends eng_preamp
.subckt eng_hpcore inp inn hpp hpn hpref hpsel1 hpsel0 fast ibias vdd vss
XMA6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=8
.ends eng_hpcore
.subckt eng_dda hpp hpn out mid gain ibias vdd vss
XMO out y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1
.ends eng_dda
.subckt eng_bias ref cmref mid hpref pre_bias hp_bias dda_bias vdd vss
XMB1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8
.ends eng_bias
.subckt eng_frontend inp inn ref out mid gain hpsel1 hpsel0 fast vdd vss
xpre inp inn outp outn cmref pre_bias vdd vss eng_preamp
xhp outp outn hpp hpn hpref hpsel1 hpsel0 fast hp_bias vdd vss eng_hpcore
xdda hpp hpn out mid gain dda_bias vdd vss eng_dda
xbias ref cmref mid hpref pre_bias hp_bias dda_bias vdd vss eng_bias
.ends eng_frontend
