* Coil models
* Magic extracts no inductance, so every coil stays a lumped model outside the drawn cells.

* Tank coil: one symmetric spiral of 450 pH differential with its centre tap on ct, Q of 10 at 14.5 GHz.
* The halves couple with k = 0.5, a low figure for a symmetric spiral, so each half is 150 pH and the
* common mode sees 75 pH a side. The series resistance is fixed, so the parallel resistance grows as f squared.
.subckt tank_coil p n ct
l_p ct mid_p 150p
r_p mid_p p 2.05
l_n mid_n ct 150p
r_n mid_n n 2.05
k_halves l_p l_n 0.5
.ends tank_coil

* Buffer coils, base and output match: Q of 10 at 29 GHz
.subckt buffer_coil p n l=300p
l_coil p mid {l}
r_coil mid n {6.283185307*29e9*l/10}
.ends buffer_coil
