* Hand-written case: the body model of the xhigh_po resistor in the kit's form
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody t1 t2 resbody r = {rbody}
.model resbody r tc1 = {-1.0e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.0e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
