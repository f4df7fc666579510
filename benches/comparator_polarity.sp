Comparator decisions 20 mV either side of the held sample, with both swap and both shift values
.include kit_tt.spice
.include ../build/netlist/detector.spice
.include ../build/netlist/comparator.spice
.param vdd=1.5 vdd_dig=1.2
.param lift=0.25

* Supplies and detector bias
vcc vcc 0 {vdd}
vdig vdig 0 {vdd_dig}
ibias 0 ib_det 100u
rbias ib_det 0 100k

* Detector bases tied together at the level of the offset bench, so det comes through the detector's own filter.
* After the sample: 25 mV above, then 32 mV below, since the swap edges of the check above pull hold toward det.
* det settles with the detector's 31 ns time constant, so the strobes start about 120 ns after each step.
vbase base_source 0 pwl(0 {vdd+lift} 40n {vdd+lift} 41n {vdd+lift+25m} 200n {vdd+lift+25m}
+ 201n {vdd+lift-32m} 330n {vdd+lift-32m})
rbase_p base_source tank_p 100
rbase_n base_source tank_n 100
xdet tank_p tank_n det ib_det vcc 0 detector

* Control inputs through 100 ohm with 50 ps edges; sample is high from the start, so the hold capacitor starts at det
vsample sample_source 0 pulse({vdd_dig} 0 40n 50p 50p 10u 20u)
rsample sample_source sample 100
* Four strobes above (162 to 192 ns) and four below (282 to 312 ns), 10 ns apart
vstrobe_above strobe_source strobe_1 pulse(0 {vdd_dig} 162n 50p 50p 5n 10n 4)
vstrobe_below strobe_1 0 pulse(0 {vdd_dig} 282n 50p 50p 5n 10n 4)
rstrobe strobe_source strobe 100
* shift high for the second and fourth strobe of each check, changing 2 ns after a strobe falls
vshift_above shift_source shift_1 pulse(0 {vdd_dig} 169n 50p 50p 10n 20n 2)
vshift_below shift_1 0 pulse(0 {vdd_dig} 289n 50p 50p 10n 20n 2)
rshift shift_source shift 100
* swap high for the last two strobes of each check
vswap swap_source 0 pwl(0 0 179n 0 179.05n {vdd_dig} 199n {vdd_dig} 199.05n 0
+ 299n 0 299.05n {vdd_dig} 319n {vdd_dig} 319.05n 0)
rswap swap_source swap 100

xcmp det sample strobe swap shift decision vdig 0 comparator

* Logic input as the decision load
xload_p load decision vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* The offset bench's options: every decision there is as at reltol 1e-4
.option method=gear reltol=2e-4
.tran 10p 325n 0 2n

.control
save det decision vdig
run
let half = mean(v(vdig))/2
let held = -1
let det_below = -1
let det_above = -1
meas tran held avg v(det) from=30n to=40n
meas tran det_above avg v(det) from=160n to=200n
meas tran det_below avg v(det) from=280n to=320n

* Each decision read 8 ns after its strobe rises
let below = vector(4)
let above = vector(4)
let k = 0
while k < 4
  let t_above = 170e-9 + 10e-9*k
  let t_below = 290e-9 + 10e-9*k
  let dec_k = -1
  meas tran dec_k find v(decision) at=$&t_above
  let above[k] = dec_k
  let dec_k = -1
  meas tran dec_k find v(decision) at=$&t_below
  let below[k] = dec_k
  let k = k + 1
end
if held < 0 or det_below < 0 or det_above < 0 or vecmin(below) < -0.5 or vecmin(above) < -0.5
  echo "comparator_polarity: a measure failed"
else
  let below_mv = 1e3*(det_below - held)
  let above_mv = 1e3*(det_above - held)
  echo "below_mv = $&below_mv"
  echo "above_mv = $&above_mv"
  let polarity_errors = 0
  let k = 0
  while k < 4
    if below[k] > half
      let polarity_errors = polarity_errors + 1
    end
    if above[k] < half
      let polarity_errors = polarity_errors + 1
    end
    let k = k + 1
  end
  echo "polarity_errors = $&polarity_errors"
end
.endc
.end
