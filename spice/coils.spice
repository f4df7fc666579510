* Coil models
* Magic extracts no inductance, so every coil stays a lumped model outside the drawn cells.

* Tank coil: one symmetric spiral of 441 pH differential with its centre tap on ct, Q of 10 at 14.5 GHz.
* The halves couple with k = 0.5, a low figure for a symmetric spiral, so each half is 147 pH and the
* common mode sees 73.5 pH a side. The series resistance is fixed, so the parallel resistance grows as f squared.
* 441 pH in place of 450 pH gives back the 1% by which the buffer's tuned input pulls the oscillator down.
.subckt tank_coil p n ct
l_p ct mid_p 147p
r_p mid_p p 2.01
l_n mid_n ct 147p
r_n mid_n n 2.01
k_halves l_p l_n 0.5
.ends tank_coil

* Buffer coils, input and output match: Q of 10 at 29 GHz
.subckt buffer_coil p n l=300p
l_coil p mid {l}
r_coil mid n {6.283185307*29e9*l/10}
.ends buffer_coil
