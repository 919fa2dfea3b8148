# eng_bias sizes for the front end bench tests, a start with no voltage
set size(block) eng_bias
set size(ports) {ref cmref mid hpref pre_bias hp_bias dda_bias vdd vss}
set size(resistors) {}
set size(branches) {}
set size(starts) {n1 0.52 n2}
