Conductance of one pfet at zero VDS

.include @HEADER@

* Drain, source and body at one level, gate VGS below it
vsource s 0 1.25
vdrain d 0 1.25
vgate g 0 {1.25 - @VGS_V@}
x1 d g s s sky130_fd_pr__pfet_01v8 w=@W@ l=@L@

.control
set num_threads=1
op
print @m.x1.msky130_fd_pr__pfet_01v8[gds]
.endc

.end
