Front end operating point for the start-up reference

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

vdd vdd 0 {vdd}

* Start both bias loops at their sized points
.nodeset v(xdut.xbias.vp)=@VP_V@ v(xdut.xbias.vn)=@VN_V@
.nodeset v(xdut.xhp.g)=@GATE_V@ v(xdut.xhp.s1)=@HPREF_V@ v(xdut.xhp.vbp)=@VBP_V@ v(xdut.xhp.n1)=@N1_V@ v(xdut.xhp.ao)=@AO_V@

.control
set num_threads=1
op
@PRINTS@
.endc

.end
