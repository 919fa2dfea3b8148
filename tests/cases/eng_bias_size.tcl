# eng_bias sizes for the front end bench tests
set size(block) eng_bias
set size(ports) {ref cmref mid hpref pre_bias hp_bias dda_bias vdd vss}
set size(resistors) {RDIV}
set size(RDIV.model) xhigh_po_0p35
set size(RDIV.nets) {ref mid vss}
set size(RDIV.l) 100
set size(branches) {MB1}
set size(MB1.type) nfet_01v8
set size(starts) {n1 0.52}
