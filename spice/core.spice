* Oscillator core

* The drawn core: pair, bank and doubler on one tank. The coil stays outside.
.subckt core ref_p ref_n tank_p tank_n emit code0 code1 code2 code3 code4 code5 ib_vco ib_dbl vcc vdd vss
xvco tank_p tank_n emit ib_vco vcc vss vco_core
xbank tank_p tank_n code0 code1 code2 code3 code4 code5 vdd vss cap_bank
xdoubler ref_p ref_n tank_p tank_n ib_dbl vcc vss doubler
.ends core
