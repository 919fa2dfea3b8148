* Hand-written case: a body model whose temperature coefficient is not in the kit's form
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
.model resbody r tc1 = -1.47e-3 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
