* Signal chain testbench fixture

* Supplies and references
* The bias currents of the high-pass core and the DDA come from a supply of
* their own, so vdut carries the cells' current alone.
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0
vref ref 0 @PRE.REF_V@
vcmref cmref 0 @PRE.OUT_CM_V@
vhpref hpref 0 @HP.HPREF_V@
vmid mid 0 @DDA.MID_V@

* Bias currents in place of the bias block
ipre bias 0 @PRE_BIAS_A@
ihp vdd_bench hp_bias @HP_BIAS_A@
idda vdd_bench dda_bias @DDA_BIAS_A@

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

* Preamplifier, high-pass core and DDA
@CELLS@

* Input of the next stage
cload out 0 @DDA.LOAD_PF@p

* Start every cell near its sized operating point
* A gmin below ngspice's default keeps the bias loop of the high-pass core
* away from a false point where s1 sits near 4 V, as in the core's own
* fixture. The benches refuse such a point all the same.
.option gmin=1e-14
.nodeset v(outp)=@PRE.OUT_CM_V@ v(outn)=@PRE.OUT_CM_V@ v(xpre.cm)=@PRE.OUT_CM_V@ v(xpre.tail)=@PRE.TAIL_V@
.nodeset v(xpre.s3)=@PRE.SINK_DROP_V@ v(xpre.s4)=@PRE.SINK_DROP_V@ v(xpre.gate)=@PRE.GATE_V@
.nodeset v(xhp.g)=@HP.GATE_V@ v(xhp.s1)=@HP.HPREF_V@ v(xhp.vbp)=@HP.VBP_V@ v(xhp.n1)=@HP.N1_V@ v(xhp.ao)=@HP.AO_V@
.nodeset v(out)=@DDA.MID_V@ v(xdda.x)=@DDA.X_V@ v(xdda.y)=@DDA.Y_V@ v(xdda.ta)=@DDA.TA_V@ v(xdda.tb)=@DDA.TB_V@
