* eng_preamp ports for the symbol tests
.subckt eng_preamp inp inn outp outn cmref bias vdd vss
.ends eng_preamp
