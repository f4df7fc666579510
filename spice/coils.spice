* Coil models
* Magic extracts no inductance, so every coil stays a lumped model outside the drawn cells.

* Tank spiral: one symmetric spiral of 418 pH differential with its centre tap on ct, Q of 10 at 14.5 GHz.
* Its value sets the tuning range together with the drawn core's tank rails (spice/core_split.spice).
* The halves couple with k = 0.5, a low figure for a symmetric spiral, so each half is 139.33 pH and the
* common mode sees 69.7 pH a side. The series resistance is fixed, so the parallel resistance grows as f squared.
.subckt tank_spiral p n ct
l_p ct mid_p 139.33p
r_p mid_p p 1.904
l_n mid_n ct 139.33p
r_n mid_n n 1.904
k_halves l_p l_n 0.5
.ends tank_spiral

* Tank coil: the spiral with the tank rails in series for benches of the extracted core, whose extraction shorts
* the rails. A lumped series inductance stands for rails that are spread along the tank, so it is fitted to the
* split bench at tt: with 20 pH a side the schematic core runs at the split bench's frequency at code 0 (38.577
* against 38.591 GHz at the output) and 0.6% above it at code 63 (28.296 against 28.120 GHz), on the safe side
* for tuning_bottom. The segments' plain sum, 49.4 pH a side, gave 36.365 and 26.667 GHz, 5 to 6% low, because
* it also puts the doubler's segment, which carries only the doubler's collector capacitance, in series with the
* bank (signoff sim signoff/quadrupler.toml split --corner tt on commit 21cd570, with --at l_pair set to the
* lumped value and the other segments near zero). The resistance is that of the rails from the coil to the
* bank's capacitance centroid, at DC.
* Benches that split the rails inside the core (spice/core_split.spice) take tank_spiral instead.
* Keep the rail resistance at 1 mohm or more. ngspice raises a zero resistance to 1e-12 ohm, whose conductance
* moved the free-running tank swing from 0.74 to 1.0 V.
.subckt tank_coil p n ct l_rail=20p r_rail=0.16
xspiral spiral_p spiral_n ct tank_spiral
l_rail_p spiral_p rail_p {l_rail}
r_rail_p rail_p p {r_rail}
l_rail_n spiral_n rail_n {l_rail}
r_rail_n rail_n n {r_rail}
.ends tank_coil

* Buffer coils, base and output match: Q of 10 at 29 GHz
.subckt buffer_coil p n l=300p
l_coil p mid {l}
r_coil mid n {6.283185307*29e9*l/10}
.ends buffer_coil
