Comparator testbench
.include ../kit_tt.spice
.include ../../build/netlist/comparator.spice
.param vdd=1.5 vdd_dig=1.2
.param level=0.5 vlow=1.14

* Supplies
vdig vdig 0 {vdd_dig}
vlowsupply vlow 0 {vlow}

* det: sample the level, ramp through it, then steps of 20 mV each way
* Strobing starts after the sample, because kickback on a tracking hold capacitor does not settle within one strobe period.
vdet det_source 0 pwl(0 {level} 170n {level} 200n {level-12m} 1400n {level+12m} 1401n {level+20m} 1500n {level+20m} 1501n {level-20m}
+ 1600n {level-20m} 1601n {level+20m} 1700n {level+20m} 1701n {level-20m})
rdet det_source det 1k

* Control inputs through 100 ohm with 50 ps edges
vsample sample_source 0 pulse(0 {vdd_dig} 5n 50p 50p 145n 10u)
rsample sample_source sample 100
vstrobe strobe_source 0 pulse(0 {vdd_dig} 202n 50p 50p 5n 10n)
rstrobe strobe_source strobe 100
vswap swap_source 0 pulse(0 {vdd_dig} 1600n 50p 50p 10u 20u)
rswap swap_source swap 100

xcmp det sample strobe swap shift decision vdig 0 comparator
rshift 0 shift 100

* Logic input as the decision load
xload_p load decision vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* Droop copy at the highest det level and the lowest digital supply
vdroop droop_source 0 0.5
rdroop droop_source droop_det 1k
vsample_low sample_low_source 0 pulse(0 {vlow} 5n 50p 50p 95n 10u)
rsample_low sample_low_source sample_low 100
vstrobe_low strobe_low_source 0 pulse(0 {vlow} 112n 50p 50p 5n 10n)
rstrobe_low strobe_low_source strobe_low 100
xdroop droop_det sample_low strobe_low 0 0 decision_low vlow 0 comparator

.option method=gear reltol=1e-4
.tran 10p 1800n 0 50p

.control
save det_source decision vdig xdroop.hold xcmp.hold xcmp.live
run
echo "comparator: transient done, measuring"

let half = mean(v(vdig))/2
let held = -1
let trip_time = -1
let trip = -1
let p20_s0 = -1
let m20_s0 = -1
let p20_s1 = -1
let m20_s1 = -1
let hold_start = -1
let hold_end = -1

* Held level and the trip point of the ramp
meas tran held avg v(det_source) from=140n to=150n
meas tran trip_time when v(decision)=$&half rise=1 from=205n to=1400n
if trip_time > 0
  meas tran trip find v(det_source) at=$&trip_time
end

* Decisions 20 mV either side, swap low then high
meas tran p20_s0 find v(decision) at=1495n
meas tran m20_s0 find v(decision) at=1595n
meas tran p20_s1 find v(decision) at=1695n
meas tran m20_s1 find v(decision) at=1795n

* Droop over 400 ns with strobe low at both ends
meas tran hold_start find v(xdroop.hold) at=119n
meas tran hold_end find v(xdroop.hold) at=519n

if held < -0.5 or trip < -0.5
  echo "comparator: the trip measure failed"
else
  let offset = 1e3*(trip - held)
  echo "offset_mv = $&offset"
end
if p20_s0 < -0.5 or m20_s0 < -0.5 or p20_s1 < -0.5 or m20_s1 < -0.5
  echo "comparator: a decision measure failed"
else
  let dec_p20_s0 = 0
  let dec_m20_s0 = 0
  let dec_p20_s1 = 0
  let dec_m20_s1 = 0
  if p20_s0 > half
    let dec_p20_s0 = 1
  end
  if m20_s0 > half
    let dec_m20_s0 = 1
  end
  if p20_s1 > half
    let dec_p20_s1 = 1
  end
  if m20_s1 > half
    let dec_m20_s1 = 1
  end
  echo "dec_p20_s0 = $&dec_p20_s0"
  echo "dec_m20_s0 = $&dec_m20_s0"
  echo "dec_p20_s1 = $&dec_p20_s1"
  echo "dec_m20_s1 = $&dec_m20_s1"
end
if hold_start < -0.5 or hold_end < -0.5
  echo "comparator: the droop measure failed"
else
  let droop = 1e3*(hold_start - hold_end)
  echo "droop_mv = $&droop"
end
.endc
.end
