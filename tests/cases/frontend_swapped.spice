* Front end for the bench tests, with the inputs swapped
.subckt eng_frontend inn inp ref out mid gain hpsel1 hpsel0 fast vdd vss
.ends eng_frontend
