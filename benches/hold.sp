Comparator hold droop at the highest det level and the lowest digital supply
.include kit_tt.spice
.include ../build/netlist/detector.spice
.include ../build/netlist/comparator.spice
.param vdd=1.5 vdd_dig=1.2
.param lift=0.3

* Lowest digital supply, whatever the corner
vcc vcc 0 {vdd}
vlow vlow 0 {1.14 + 0}
ibias 0 ib_det 100u
rbias ib_det 0 100k

* Detector bases held 0.3 V above vcc, above the det of the largest tank swing
vbase base_source 0 {vdd+lift}
rbase_p base_source tank_p 100
rbase_n base_source tank_n 100
xdet tank_p tank_n det ib_det vcc 0 detector

* Sample from the start to 100 ns, so the hold capacitor starts at det, then one strobe and a 400 ns hold
vsample sample_source 0 pulse(1.14 0 100n 50p 50p 10u 20u)
rsample sample_source sample 100
vstrobe strobe_source 0 pulse(0 1.14 112n 50p 50p 5n 10u)
rstrobe strobe_source strobe 100
rswap 0 swap 100
rshift 0 shift 100

xcmp det sample strobe swap shift decision vlow 0 comparator

* Logic input as the decision load
xload_p load decision vlow vlow sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4
.tran 10p 520n 0 200p

.control
save det xcmp.hold
run
let det_level = -1
let hold_start = -1
let hold_end = -1
meas tran det_level avg v(det) from=90n to=100n
meas tran hold_start find v(xcmp.hold) at=119n
meas tran hold_end find v(xcmp.hold) at=519n
if det_level < 0 or hold_start < 0 or hold_end < 0
  echo "hold: a measure failed"
else
  let droop = 1e3*(hold_start - hold_end)
  echo "det_v = $&det_level"
  echo "droop_mv = $&droop"
end
.endc
.end
