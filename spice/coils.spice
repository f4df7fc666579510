* Coil models
* Magic extracts no inductance, so both coils stay lumped models outside the drawn core.

* Tank coil: 450 pH differential, centre tap on ct, Q of 10 at 14.5 GHz.
* The series resistance is fixed, so the parallel resistance grows as f squared.
.subckt tank_coil p n ct
l_p ct mid_p 225p
r_p mid_p p 2.05
l_n ct mid_n 225p
r_n mid_n n 2.05
.ends tank_coil

* Output match coil: value set by the buffer's match, Q of 10 at 29 GHz
.subckt match_coil p n l=300p
l_coil p mid {l}
r_coil mid n {6.283185307*29e9*l/10}
.ends match_coil
