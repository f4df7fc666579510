* Oscillator start-up at code 63
.include kit_tt.spice
.include ../spice/coils.spice
.include ../build/netlist/vco_core.spice
.include ../build/netlist/cap_bank.spice
.include ../build/netlist/doubler.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/detector.spice
.include ../build/netlist/comparator.spice
.include ../spice/quadrupler.spice
.param vdd=1.5 vdd_dig=1.2
.option method=gear reltol=1e-4

* supplies ramped over 1 ns
vcc vcc 0 pwl(0 0 1n {vdd})
vdd vdd 0 pwl(0 0 1n {vdd_dig})

* bias currents through 100 kohm
iib_vco vcc ib_vco 100u
rib_vco vcc ib_vco 100k
iib_dbl vcc ib_dbl 100u
rib_dbl vcc ib_dbl 100k
iib_buf vcc ib_buf 100u
rib_buf vcc ib_buf 100k
iib_det vcc ib_det 100u
rib_det vcc ib_det 100k

* code 63 and idle comparator controls through 100 ohm
rcode0 vdd code0 100
rcode1 vdd code1 100
rcode2 vdd code2 100
rcode3 vdd code3 100
rcode4 vdd code4 100
rcode5 vdd code5 100
rsample 0 sample 100
rstrobe 0 strobe 100
rswap 0 swap 100

* reference sources at rest, 100 ohm differential
rref_p 0 ref_p 50
rref_n 0 ref_n 50

xdut ref_p ref_n out code0 code1 code2 code3 code4 code5 sample strobe swap decision
+ ib_vco ib_dbl ib_buf ib_det vcc vdd 0 quadrupler
rload out 0 50

* one 10 uA 10 ps differential kick after the ramp
ikick xdut.tank_p xdut.tank_n pulse(0 10u 1.5n 1p 1p 10p 1)

.tran 0.5p 20n 0 0.5p
.save v(xdut.tank_p) v(xdut.tank_n)

.control
run
let swing = v(xdut.tank_p) - v(xdut.tank_n)
meas tran final_swing max swing from=18n to=20n
let threshold = 0.9 * final_swing
meas tran t90 when swing=$&threshold rise=1
let settle_ns = t90 * 1e9
let final_swing_v = final_swing
print settle_ns final_swing_v
.endc
.end
