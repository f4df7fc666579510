Comparator offset and polarity
.include kit_tt.spice
.include ../build/netlist/comparator.spice
.param vdd=1.5 vdd_dig=1.2
.param level=0.5

* Supplies
vdig vdig 0 {vdd_dig}

* det: sample the level, ramp through it, then steps of 20 mV each way
* Strobing starts after the sample, because kickback on a tracking hold capacitor does not settle within one strobe period.
* The ramp is fine (0.33 mV a strobe) within 8 mV of the held level and coarse out to 100 mV, so a large offset still trips.
vdet det_source 0 pwl(0 {level} 170n {level} 200n {level-100m} 260n {level-8m} 740n {level+8m} 800n {level+100m}
+ 801n {level+20m} 860n {level+20m} 861n {level-20m}
+ 920n {level-20m} 921n {level+20m} 980n {level+20m} 981n {level-20m})
rdet det_source det 1k

* Control inputs through 100 ohm with 50 ps edges
vsample sample_source 0 pulse(0 {vdd_dig} 5n 50p 50p 145n 10u)
rsample sample_source sample 100
vstrobe strobe_source 0 pulse(0 {vdd_dig} 202n 50p 50p 5n 10n)
rstrobe strobe_source strobe 100
vswap swap_source 0 pulse(0 {vdd_dig} 920n 50p 50p 10u 20u)
rswap swap_source swap 100

xcmp det sample strobe swap decision vdig 0 comparator

* Logic input as the decision load
xload_p load decision vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1


.option method=gear reltol=1e-4
.tran 10p 1040n 0 50p

.control
save det_source decision vdig xcmp.hold xcmp.live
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

* Held level and the trip point of the ramp
* Take det halfway between the strobe that first decided 1 and the one before it, which halves the 0.33 mV step.
meas tran held avg v(det_source) from=140n to=150n
meas tran trip_time when v(decision)=$&half rise=1 from=205n to=800n
if trip_time > 0
  let trip_mid = trip_time - 5n
  meas tran trip find v(det_source) at=$&trip_mid
end

* Decisions 20 mV either side, swap low then high
meas tran p20_s0 find v(decision) at=855n
meas tran m20_s0 find v(decision) at=915n
meas tran p20_s1 find v(decision) at=975n
meas tran m20_s1 find v(decision) at=1035n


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
  let polarity_errors = (1 - dec_p20_s0) + dec_m20_s0 + (1 - dec_p20_s1) + dec_m20_s1
  echo "polarity_errors = $&polarity_errors"
end
.endc
.end
