* Front end start-up testbench fixture

* Ground and logic inputs
* Cut-off code 0 is the lowest corner, where the high-pass nodes settle slowest.
* Each deck drives fast itself.
vss vss 0 0
vgain gain 0 0
vsel1 hpsel1 0 0
vsel0 hpsel0 0 0

* Input of the next stage
cload out 0 2p

* Electrodes tied to the reference contact
xdut ref ref ref out mid gain hpsel1 hpsel0 fast vdd vss eng_frontend

* Keep gmin under the leakage that wakes a dead bias loop
* At ngspice's default of 1e-12 S the gmin across the junctions of MP1
* leaks enough into the pseudo-resistor bias loop to start it without any
* start-up circuit, so the bench would pass a chip that never wakes.
.option gmin=1e-15
