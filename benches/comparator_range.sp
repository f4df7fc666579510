Comparator decisions at the top of det's range
.include kit_tt.spice
.include ../build/netlist/detector.spice
.include ../build/netlist/comparator.spice
.param vdd=1.5 vdd_dig=1.2
.param lift=0.3

* RF supply from the corner, digital supply at its lowest
vcc vcc 0 {vdd}
vlow vlow 0 {1.14 + 0}
ibias 0 ib_det 100u
rbias ib_det 0 100k

* Detector bases 0.3 V above vcc, the largest single-ended tank swing held as DC
* A follower passes a DC level whole but a tone at 0.88, so det sits above its highest level under that swing.
* After the sample: 25 mV below, then 25 mV above
vbase base_source 0 pwl(0 {vdd+lift} 100n {vdd+lift} 110n {vdd+lift-25m} 290n {vdd+lift-25m}
+ 300n {vdd+lift+25m} 620n {vdd+lift+25m})
rbase_p base_source tank_p 100
rbase_n base_source tank_n 100
xdet tank_p tank_n det ib_det vcc 0 detector

* Control inputs through 100 ohm with 50 ps edges, sample high from the start so the hold capacitor starts at det
* shift is high for the strobes at 252, 272, 572 and 592 ns, swap for those at 272, 282, 592 and 602 ns
vsample sample_source 0 pulse(1.14 0 100n 50p 50p 10u 20u)
rsample sample_source sample 100
vstrobe strobe_source 0 pulse(0 1.14 252n 50p 50p 5n 10n)
rstrobe strobe_source strobe 100
vshift shift_source 0 pulse(0 1.14 249n 50p 50p 10n 20n)
rshift shift_source shift 100
vswap swap_source 0 pwl(0 0 269n 0 269.05n 1.14 289n 1.14 289.05n 0
+ 589n 0 589.05n 1.14 609n 1.14 609.05n 0)
rswap swap_source swap 100

xcmp det sample strobe swap shift decision vlow 0 comparator

* Logic input as the decision load
xload_p load decision vlow vlow sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4
.tran 10p 620n 0 200p

.control
save det decision
run
let held = -1
let det_below = -1
let det_above = -1
meas tran held avg v(det) from=90n to=100n
meas tran det_below avg v(det) from=250n to=290n
meas tran det_above avg v(det) from=570n to=610n

* Strobes at 252 to 282 ns (below) and 572 to 602 ns (above), read 8 ns after each
let below = vector(4)
let above = vector(4)
let k = 0
while k < 4
  let t_below = 260e-9 + 10e-9*k
  let t_above = 580e-9 + 10e-9*k
  let dec_k = -1
  meas tran dec_k find v(decision) at=$&t_below
  let below[k] = dec_k
  let dec_k = -1
  meas tran dec_k find v(decision) at=$&t_above
  let above[k] = dec_k
  let k = k + 1
end
if held < 0 or det_below < 0 or det_above < 0 or vecmin(below) < -0.5 or vecmin(above) < -0.5
  echo "comparator_range: a measure failed"
else
  let below_mv = 1e3*(det_below - held)
  let above_mv = 1e3*(det_above - held)
  echo "det_high_v = $&held"
  echo "below_mv = $&below_mv"
  echo "above_mv = $&above_mv"
  let range_errors = 0
  let k = 0
  while k < 4
    if below[k] > 0.57
      let range_errors = range_errors + 1
    end
    if above[k] < 0.57
      let range_errors = range_errors + 1
    end
    let k = k + 1
  end
  echo "range_errors = $&range_errors"
end
.endc
.end
