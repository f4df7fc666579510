Comparator offset, threshold and polarity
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

* Detector bases tied together and moved slowly, so det comes through the detector's own filter
* lift stands for the tank swing: a DC level that far above vcc gives a det above the one of that swing
* After the sample: a slow ramp through held - T and held + T, then 25 mV above and 32 mV below, since the swaps of the check above pull hold toward det
* Swap stays low through the ramp, because each swap edge shares the latch input charge between hold and live.
vbase base_source 0 pwl(0 {vdd+lift} 40n {vdd+lift} 41n {vdd+lift-22m} 881n {vdd+lift+20m}
+ 882n {vdd+lift+25m} 1000n {vdd+lift+25m} 1001n {vdd+lift-32m} 1120n {vdd+lift-32m})
rbase_p base_source tank_p 100
rbase_n base_source tank_n 100
xdet tank_p tank_n det ib_det vcc 0 detector

* Control inputs through 100 ohm with 50 ps edges
* sample is high from the start, so the hold capacitor starts at det
vsample sample_source 0 pulse({vdd_dig} 0 40n 50p 50p 10u 20u)
rsample sample_source sample 100

* Strobes in 10 ns slots from 142 ns, the slots listed again in the measures below
* Even slots compare with shift low (held - T), odd ones with shift high (held + T). Each kind strobes every 20 ns
* where its trip point is likely, every 40 ns further out, and not at all where the other kind's trip point lies.
vstrobe_low_start strobe_source strobe_1 pulse(0 {vdd_dig} 162n 50p 50p 5n 40n 3)
vstrobe_low strobe_1 strobe_2 pulse(0 {vdd_dig} 282n 50p 50p 5n 20n 10)
vstrobe_low_end strobe_2 strobe_3 pulse(0 {vdd_dig} 502n 50p 50p 5n 40n 3)
vstrobe_high_start strobe_3 strobe_4 pulse(0 {vdd_dig} 472n 50p 50p 5n 40n 3)
vstrobe_high strobe_4 strobe_5 pulse(0 {vdd_dig} 592n 50p 50p 5n 20n 11)
vstrobe_high_end strobe_5 strobe_6 pulse(0 {vdd_dig} 832n 50p 50p 5n 40n 2)
vstrobe_above strobe_6 strobe_7 pulse(0 {vdd_dig} 962n 50p 50p 5n 10n 4)
vstrobe_below strobe_7 0 pulse(0 {vdd_dig} 1082n 50p 50p 5n 10n 4)
rstrobe strobe_source strobe 100

* shift changes 2 ns after a strobe falls: high for the odd slots while both kinds strobe, from slot 45 to the end of the ramp,
* and for the second and fourth strobe of each polarity check
vshift_both shift_source shift_1 pulse(0 {vdd_dig} 469n 50p 50p 10n 40n 3)
vshift_high shift_1 shift_2 pulse(0 {vdd_dig} 589n 50p 50p 290n 10u 1)
vshift_above shift_2 shift_3 pulse(0 {vdd_dig} 969n 50p 50p 10n 20n 2)
vshift_below shift_3 0 pulse(0 {vdd_dig} 1089n 50p 50p 10n 20n 2)
rshift shift_source shift 100

* swap high for the last two strobes of each polarity check
vswap swap_source 0 pwl(0 0 979n 0 979.05n {vdd_dig} 999n {vdd_dig} 999.05n 0
+ 1099n 0 1099.05n {vdd_dig} 1119n {vdd_dig} 1119.05n 0)
rswap swap_source swap 100

xcmp det sample strobe swap shift decision vdig 0 comparator

* Logic input as the decision load
xload_p load decision vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* reltol 2e-4 takes a fifth of the time points off each strobe and leaves every decision as at 1e-4.
* At 3e-4 the detector's follower stops one mismatch sample on a time step too small.
.option method=gear reltol=2e-4
.tran 10p 1125n 0 2n

.control
save det decision vdig
run
echo "comparator: transient done, measuring"

let half = mean(v(vdig))/2
let held = -1
meas tran held avg v(det) from=30n to=40n

* Trip point of each kind: det halfway between the first strobe that decided 1 and the strobe of that kind before it
compose slots_low values 2 6 10 14 16 18 20 22 24 26 28 30 32 36 40 44
compose slots_high values 33 37 41 45 47 49 51 53 55 57 59 61 63 65 69 73
let trip = vector(2)
let failed = 0
let kind = 0
while kind < 2
  if kind = 0
    let slots = slots_low
  else
    let slots = slots_high
  end
  let trip[kind] = -1
  let det_before = -1
  let dec_before = -1
  let j = 0
  while j < length(slots)
    let t_strobe = 142e-9 + 10e-9*slots[j]
    let t_read = t_strobe + 8e-9
    let det_k = -1
    let dec_k = -1
    meas tran det_k find v(det) at=$&t_strobe
    meas tran dec_k find v(decision) at=$&t_read
    if det_k < -0.5 or dec_k < -0.5
      let failed = 1
    end
    if trip[kind] < 0 and j > 0 and dec_k > half and dec_before < half
      let trip[kind] = (det_k + det_before)/2
    end
    let det_before = det_k
    let dec_before = dec_k
    let j = j + 1
  end
  let kind = kind + 1
end

if failed > 0 or held < 0 or trip[0] < 0 or trip[1] < 0
  echo "comparator: the trip measure failed"
else
  let offset = 1e3*((trip[0] + trip[1])/2 - held)
  let threshold = 1e3*(trip[1] - trip[0])/2
  echo "offset_mv = $&offset"
  echo "threshold_mv = $&threshold"
end

* Decisions above (962 to 992 ns) and then below (1082 to 1112 ns) the held level, each with both shift and both swap values
let below = vector(4)
let above = vector(4)
let det_below = -1
let det_above = -1
meas tran det_below avg v(det) from=1080n to=1120n
meas tran det_above avg v(det) from=960n to=1000n
let k = 0
while k < 4
  let t_below = 1090e-9 + 10e-9*k
  let t_above = 970e-9 + 10e-9*k
  let dec_k = -1
  meas tran dec_k find v(decision) at=$&t_below
  let below[k] = dec_k
  let dec_k = -1
  meas tran dec_k find v(decision) at=$&t_above
  let above[k] = dec_k
  let k = k + 1
end
if vecmin(below) < -0.5 or vecmin(above) < -0.5 or det_below < 0 or det_above < 0
  echo "comparator: a decision measure failed"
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
