* Oscillator core with split tank rails

* The core of spice/core.spice with each segment of the tank rails between its blocks: coil port to pair, pair to
* the bank's capacitance centroid, bank to doubler. Each value is a side, so a rail carries half the segment's loop
* inductance. The rails are not coupled, which is right for the differential mode only. Keep every resistance at
* 1 mohm or more, since ngspice raises zero to 1e-12 ohm, whose conductance upsets the free-running runs.
* Defaults: the segments of the drawn core as layout/core.tcl prints them (make layout, build/layout/magic.log),
* loops of 10.1, 41.8 and 46.9 pH from 0.4 pH/um x length x ln(d/GMD) with GMD = 0.2235 (w + t), and the
* rails' DC resistance from their sheet resistance.
.subckt core_split ref_p ref_n tank_p tank_n emit code0 code1 code2 code3 code4 code5 ib_vco ib_dbl vcc vdd vss
+ l_pair=5.05p r_pair=0.043 l_bank=20.9p r_bank=0.121 l_doubler=23.45p r_doubler=0.159

* coil port to pair
l_pair_p tank_p pair_mid_p {l_pair}
r_pair_p pair_mid_p pair_p {r_pair}
l_pair_n tank_n pair_mid_n {l_pair}
r_pair_n pair_mid_n pair_n {r_pair}

* pair to bank
l_bank_p pair_p bank_mid_p {l_bank}
r_bank_p bank_mid_p bank_p {r_bank}
l_bank_n pair_n bank_mid_n {l_bank}
r_bank_n bank_mid_n bank_n {r_bank}

* bank to doubler
l_doubler_p bank_p doubler_mid_p {l_doubler}
r_doubler_p doubler_mid_p doubler_p {r_doubler}
l_doubler_n bank_n doubler_mid_n {l_doubler}
r_doubler_n doubler_mid_n doubler_n {r_doubler}

* blocks
xvco pair_p pair_n emit ib_vco vcc vss vco_core
xbank bank_p bank_n code0 code1 code2 code3 code4 code5 vdd vss cap_bank
xdoubler ref_p ref_n doubler_p doubler_n ib_dbl vcc vss doubler
.ends core_split
