magic
tech sky130A
magscale 1 2
timestamp 1797899441
<< checkpaint >>
rect -1260 -1260 23372 8592
<< nwell >>
rect 110 110 22002 7222
<< nsubdiff >>
rect 310 310 21802 410
rect 310 6922 21802 7022
rect 310 410 410 6922
rect 21702 410 ZX02 6922
<< metal1 >>
rect 310 310 21802 410
rect 310 6922 21802 7022
�@�@ rect 310 410 410 6922
use sky130_fd_pr__pfet_01v8_95HRYK  unit_0_0
timestamp 1797899441
transform 1 0 1985 0 1 1224
box -981 -700 981 700
<< labels >>
rlabel metal1 310 3446 410 3526 0 vdd
port 6 nsew power bidirectional
<< end >>
