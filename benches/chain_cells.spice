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
ipre pre_bias 0 @PRE_BIAS_A@
ihp vdd_bench hp_bias @HP_BIAS_A@
idda vdd_bench dda_bias @DDA_BIAS_A@

* Preamplifier, high-pass core and DDA
@INSTANCES@
