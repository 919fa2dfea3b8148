# eng_pair sizes for the layout and netlist tests (hand-written case)
set size(block) eng_pair
set size(device) sky130_fd_pr__pfet_01v8
set size(l) 2
set size(finger_w) 6
set size(unit_fingers) 4
set size(rows) 2
set size(columns) 8
set size(units) 8
set size(fingers) 32
set size(w_total) 192
set size(dummy_units) 24
set size(ports) {inp inn dp dn tail vdd vss}
