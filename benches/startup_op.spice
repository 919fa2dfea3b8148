Front end operating point for the start-up reference

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

vdd vdd 0 {vdd}
vfast fast 0 0

* Start every cell at its sized point
* In ngspice's HSPICE mode an operating point solved from fewer nodesets
* settled with a source of the DDA's first pair near 1e8 V at ss, 85 C,
* because the xhigh_po body's resistance turns negative far from its rest.
.nodeset v(xdut.xbias.vp)=@VP_V@ v(xdut.xbias.vn)=@VN_V@ v(xdut.xbias.pr)=@PR_V@
.nodeset v(xdut.xhp.g)=@GATE_V@ v(xdut.xhp.s1)=@HPREF_V@ v(xdut.xhp.vbp)=@VBP_V@ v(xdut.xhp.n1)=@N1_V@ v(xdut.xhp.ao)=@AO_V@
.nodeset v(xdut.outp)=@OUT_CM_V@ v(xdut.outn)=@OUT_CM_V@ v(xdut.xpre.cm)=@OUT_CM_V@ v(xdut.xpre.tail)=@TAIL_V@
.nodeset v(xdut.xpre.s3)=@SINK_DROP_V@ v(xdut.xpre.s4)=@SINK_DROP_V@ v(xdut.xpre.gate)=@PRE_GATE_V@
.nodeset v(out)=@MID_V@ v(mid)=@MID_V@ v(xdut.xdda.x)=@X_V@ v(xdut.xdda.y)=@Y_V@ v(xdut.xdda.ta)=@TA_V@ v(xdut.xdda.tb)=@TB_V@
.nodeset v(xdut.xdda.sa1)=@SA_V@ v(xdut.xdda.sa2)=@SA_V@ v(xdut.xdda.sb1)=@SB_V@ v(xdut.xdda.sb2)=@SB_V@
.nodeset v(xdut.xdda.t10)=@MID_V@ v(xdut.xdda.t20)=@MID_V@ v(xdut.xdda.fb)=@MID_V@
.nodeset v(xdut.xhp.t0)=@LADDER_V@ v(xdut.xhp.t1)=@LADDER_V@ v(xdut.xhp.t2)=@LADDER_V@ v(xdut.xhp.t3)=@LADDER_V@
.nodeset v(xdut.xhp.m0)=@LADDER_V@ v(xdut.xhp.m1)=@LADDER_V@ v(xdut.xhp.awake)=@AWAKE_V@
.nodeset v(xdut.xpre.s12)=@SINK_DROP_V@ v(xdut.xpre.s13)=@SINK_DROP_V@ v(xdut.xpre.sa)=@CMFB_SOURCE_V@ v(xdut.xpre.sb)=@CMFB_SOURCE_V@
@BIAS_STARTS@

.control
set num_threads=1
@SOLVE@
@PRINTS@
.endc

.end
