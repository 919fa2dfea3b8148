* Signal chain testbench fixture

@CELLS@

* Cut-off code, fast and gain, at 1.8 V CMOS levels
vsel1 hpsel1 0 @SEL1_V@
vsel0 hpsel0 0 @SEL0_V@
vfast fast 0 0
vgain gain 0 @GAIN_V@

* Inputs about the electrode reference
* Differential drive dm, common-mode drive cm.
vdm dm 0 @DM_SOURCE@
vcm cm 0 dc 0 ac 0
binp inp 0 v = v(ref) + 0.5 * v(dm) + v(cm)
binn inn 0 v = v(ref) - 0.5 * v(dm) + v(cm)

* Input of the next stage
cload out 0 @DDA.LOAD_PF@p

* Start every cell near its sized operating point
* A gmin below ngspice's default keeps the bias loop of the high-pass core
* away from a false point where s1 sits near 4 V, as in the core's own
* fixture. The benches refuse such a point all the same.
* The pair's tail is left free. Held at the sized 1.257 V, about 0.1 V under
* its level at tt, it sent every analysis into true gmin stepping of some
* 2400 iterations.
.option gmin=1e-14
.nodeset v(@INSIDE@outp)=@PRE.OUT_CM_V@ v(@INSIDE@outn)=@PRE.OUT_CM_V@ v(@INSIDE@xpre.cm)=@PRE.OUT_CM_V@
.nodeset v(@INSIDE@xpre.s3)=@PRE.SINK_DROP_V@ v(@INSIDE@xpre.s4)=@PRE.SINK_DROP_V@
.nodeset v(@INSIDE@xpre.gate)=@PRE.GATE_V@ v(@INSIDE@xhp.g)=@HP.GATE_V@ v(@INSIDE@xhp.s1)=@HP.HPREF_V@
.nodeset v(@INSIDE@xhp.vbp)=@HP.VBP_V@ v(@INSIDE@xhp.n1)=@HP.N1_V@ v(@INSIDE@xhp.ao)=@HP.AO_V@
.nodeset v(out)=@DDA.MID_V@ v(@INSIDE@xdda.x)=@DDA.X_V@ v(@INSIDE@xdda.y)=@DDA.Y_V@
.nodeset v(@INSIDE@xdda.ta)=@DDA.TA_V@ v(@INSIDE@xdda.tb)=@DDA.TB_V@

* Start every node between kit resistors too
* In ngspice's HSPICE mode the xhigh_po body's voltage coefficient turns its
* resistance negative some hundreds of volts across it, and an operating
* point solved without these settled at ff, 85 C with the ladder's taps near
* -40 kV and s1 at 3.2 V, and under one mismatch sample at tt with the DDA's
* feedback taps near 5 kV.
.nodeset v(@INSIDE@xhp.t0)=@HP.LADDER_V@ v(@INSIDE@xhp.t1)=@HP.LADDER_V@ v(@INSIDE@xhp.t2)=@HP.LADDER_V@
.nodeset v(@INSIDE@xhp.t3)=@HP.LADDER_V@ v(@INSIDE@xhp.m0)=@HP.LADDER_V@ v(@INSIDE@xhp.m1)=@HP.LADDER_V@
.nodeset v(@INSIDE@xhp.awake)=@HP.AWAKE_V@
.nodeset v(@INSIDE@xdda.sa1)=@DDA.SA_V@ v(@INSIDE@xdda.sa2)=@DDA.SA_V@ v(@INSIDE@xdda.sb1)=@DDA.SB_V@ v(@INSIDE@xdda.sb2)=@DDA.SB_V@
.nodeset v(@INSIDE@xdda.t10)=@DDA.MID_V@ v(@INSIDE@xdda.t20)=@DDA.MID_V@ v(@INSIDE@xdda.fb)=@DDA.MID_V@
.nodeset v(@INSIDE@xpre.s12)=@PRE.SINK_DROP_V@ v(@INSIDE@xpre.s13)=@PRE.SINK_DROP_V@
.nodeset v(@INSIDE@xpre.sa)=@PRE.CMFB_SOURCE_V@ v(@INSIDE@xpre.sb)=@PRE.CMFB_SOURCE_V@
