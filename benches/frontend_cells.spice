* Supply of the front end alone, with an ac source for the supply rejection
vdut vdd 0 dc {vdd} ac 0
vss vss 0 0

* Front end, with its bias cell started from the sized levels
@DUT@
@BIAS_STARTS@
