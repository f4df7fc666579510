* Drawn core start-up at code 63
.param vdd=1.5 vdd_dig=1.2
.option method=gear reltol=5e-4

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

* code 63 through 100 ohm
rcode0 vdd code0 100
rcode1 vdd code1 100
rcode2 vdd code2 100
rcode3 vdd code3 100
rcode4 vdd code4 100
rcode5 vdd code5 100

* reference pins at rest, 100 ohm differential
rref_p 0 ref_p 50
rref_n 0 ref_n 50

* core with its tank coil, the output stage with its load, and the detector
xcore ref_p ref_n tank_p tank_n emit code0 code1 code2 code3 code4 code5 ib_vco ib_dbl vcc vdd 0 core
xtank tank_p tank_n vcc tank_coil
xoutput emit out ib_buf vcc 0 output
rload out 0 50
xdetector tank_p tank_n det ib_det vcc 0 detector

* one 10 uA 10 ps differential kick after the ramp
ikick tank_p tank_n pulse(0 10u 1.5n 1p 1p 10p 1)

.tran 1p 25n 0 1p
.save v(tank_p) v(tank_n)

.control
run
let swing = abs(v(tank_p) - v(tank_n))
meas tran final_swing max swing from=23n to=25n
let threshold = 0.9 * final_swing

* Take the end of the last 0.25 ns window whose peak stays under 90% of the final swing.
* The supply ramp can throw the tank past its final swing before it settles, so a first crossing is no start-up.
let settled = 1e-9
let k = 0
while k < 96
  let window_from = 1e-9 + 0.25e-9 * k
  let window_to = window_from + 0.25e-9
  let window_peak = -1
  meas tran window_peak max swing from=$&window_from to=$&window_to
  if window_peak < 0
    echo "start-up: a window measure failed"
    quit 1
  end
  if window_peak < threshold
    let settled = window_to
  end
  let k = k + 1
end
let settle_ns = settled * 1e9
let final_swing_v = final_swing
print settle_ns final_swing_v
.endc
.end
