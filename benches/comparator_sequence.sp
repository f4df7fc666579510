Comparator offset in the calibration logic's own sequence at one det level
.include kit_tt.spice
.include ../build/netlist/detector.spice
.include ../build/netlist/comparator.spice
.param vdd=1.5 vdd_dig=1.2
.param det_v=0.425

* Supplies and detector bias
vcc vcc 0 {vdd}
vdig vdig 0 {vdd_dig}
ibias 0 ib_det 100u
rbias ib_det 0 100k

* Each trial is one comparison of the calibration logic at 100 MHz, from the rise of sample: sample high for four
* clocks, the det step a clock after its fall, 64 clocks of dwell, then four strobes three clocks apart, each high for
* a clock and read at the end of it. shift is high for the first two strobes and swap for the first and the last,
* each changing a clock before its strobe. The bases step back 5 ns after the last read, and 110 ns more than the
* logic's next sample lets det return to its level through the detector's filter, so every trial samples one level.
.param period=930n
.param first_strobe=700n
.csparam period={period}
.csparam first_strobe={first_strobe}
.csparam det_v={det_v}
.csparam vdd_dig={vdd_dig}

* Two successive-approximation searches of six trials, each moving its own 1 F store after its trial's read:
*   a, trials 0 to 5, reads the third strobe (shift low, swap low): held - T_fall + offset
*   b, trials 6 to 11, reads the fourth strobe (shift low, swap high): held - T_fall - offset
* Each starts with the bases 20 mV under the held level and moves them down after a 1 and up after a 0, by 16, 8, 4,
* 2 and 1 mV. det follows the bases by 0.65 to 0.93 between the two levels, so the last two trials bracket the trip
* point to under 1 mV anywhere from about 7 mV above the held level to 33 mV under it, and the offset, half the
* difference of the two trip points, to within 0.5 mV.
vstep step 0 pwl(0 16m {1*period} 16m {1*period+1n} 8m {2*period} 8m {2*period+1n} 4m {3*period} 4m {3*period+1n} 2m
+ {4*period} 2m {4*period+1n} 1m {5*period} 1m {5*period+1n} 0 {6*period} 0 {6*period+1n} 16m {7*period} 16m
+ {7*period+1n} 8m {8*period} 8m {8*period+1n} 4m {9*period} 4m {9*period+1n} 2m {10*period} 2m {10*period+1n} 1m
+ {11*period} 1m {11*period+1n} 0)
vsearch_b search_b 0 pwl(0 0 {6*period} 0 {6*period+1n} 1)

* Decision of the search's strobe, caught 0.5 ns before the end of that strobe's clock
vcatch_a catch_a 0 pulse(0 1 {first_strobe+69n} 0.1n 0.1n 0.8n {period})
vcatch_b catch_b 0 pulse(0 1 {first_strobe+99n} 0.1n 0.1n 0.8n {period})
bcaught 0 caught i = ((1 - v(search_b)) * v(catch_a) + v(search_b) * v(catch_b)) * (v(decision) / {vdd_dig} - v(caught)) / 0.1n
ccaught caught 0 1
rcaught caught 0 1T

* Each move is made 10 to 12 ns after the last read, while the bases sit at the held level
vmove move 0 pulse(0 1 {first_strobe+110n} 50p 50p 1.95n {period})
bstore_a 0 store_a i = (1 - v(search_b)) * (v(caught) > 0.5 ? -1 : 1) * v(step) * v(move) / 2n
cstore_a store_a 0 1
rstore_a store_a 0 1T
bstore_b 0 store_b i = v(search_b) * (v(caught) > 0.5 ? -1 : 1) * v(step) * v(move) / 2n
cstore_b store_b 0 1
rstore_b store_b 0 1T

* Detector bases tied together, so det comes through the detector's own filter. vlift is set before the transient
* so that det sits at det_v; each trial steps the bases by its search's store from 50 ns to 5 ns after its last read.
vlift lift 0 0.25
vwindow window 0 pulse(0 1 50n 50p 50p {first_strobe+105n-50n} {period})
bbase base_source 0 v = {vdd} + v(lift) + v(window) * ((1 - v(search_b)) * v(store_a) + v(search_b) * v(store_b) - 20m)
rbase_p base_source tank_p 100
rbase_n base_source tank_n 100
xdet tank_p tank_n det ib_det vcc 0 detector

* Control inputs through 100 ohm with 50 ps edges; sample is high from the start, so the hold capacitor starts at det
vsample sample_source 0 pulse({vdd_dig} 0 40n 50p 50p {period-40n-50p} {period})
rsample sample_source sample 100
vstrobe_1 strobe_source strobe_2 pulse(0 {vdd_dig} {first_strobe} 50p 50p 9.95n {period})
vstrobe_2 strobe_2 strobe_3 pulse(0 {vdd_dig} {first_strobe+30n} 50p 50p 9.95n {period})
vstrobe_3 strobe_3 strobe_4 pulse(0 {vdd_dig} {first_strobe+60n} 50p 50p 9.95n {period})
vstrobe_4 strobe_4 0 pulse(0 {vdd_dig} {first_strobe+90n} 50p 50p 9.95n {period})
rstrobe strobe_source strobe 100
vshift shift_source 0 pulse(0 {vdd_dig} {first_strobe-10n} 50p 50p 59.95n {period})
rshift shift_source shift 100
vswap swap_source 0 pulse({vdd_dig} 0 {first_strobe+20n} 50p 50p 59.95n {period})
rswap swap_source swap 100

xcmp det sample strobe swap shift decision vdig 0 comparator

* Logic input as the decision load
xload_p load decision vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* rshunt gives every node a path of 1 Tohm to ground, which keeps the detector's HBTs from stopping the transient on a
* time step too small at some mismatch samples; it moves the held sample by under 0.3 uV over a trial
.option method=gear reltol=2e-4 rshunt=1e12

.control
save det decision
echo "comparator_sequence: setting det to $&det_v"

* Find the lift for det_v: det follows the bases by 0.8 or more, so four steps settle it well within a millivolt
let target = det_v
let lift_now = 0.25
let k = 0
while k < 4
  alter vlift dc = $&lift_now
  op
  let det_op = v(det)
  let lift_now = lift_now + (target - det_op)
  let k = k + 1
end
alter vlift dc = $&lift_now
let stop = 12 * period
tran 10p $&stop 0 2n
echo "comparator_sequence: transient done, measuring"

let half = vdd_dig / 2
let trip = vector(2)
let level = 0
let failed = 0
let search = 0
while search < 2
  let zero_last = -1
  let one_last = -1
  let j = 0
  while j < 6
    let start = (6 * search + j) * period
    let t_from = start + 30e-9
    let t_to = start + 40e-9
    let t_strobe = start + first_strobe + 60e-9 + 30e-9 * search
    let t_read = t_strobe + 9.5e-9
    let held_k = -1
    let det_k = -1
    let dec_k = -1
    meas tran held_k avg v(det) from=$&t_from to=$&t_to
    meas tran det_k find v(det) at=$&t_strobe
    meas tran dec_k find v(decision) at=$&t_read
    if held_k < -0.5 or det_k < -0.5 or dec_k < -0.5
      let failed = 1
    end
    let level = level + held_k / 12
    if dec_k > half
      let one_last = det_k - held_k
    else
      let zero_last = det_k - held_k
    end
    let j = j + 1
  end
  * A search that never saw both decisions gives no trip point
  if zero_last < -0.5 or one_last < -0.5
    let failed = 1
    echo "comparator_sequence: no trip point in search $&search"
  end
  let trip[search] = (zero_last + one_last) / 2
  let search = search + 1
end

* The held level must be the one asked for, within the charge that sampling takes from det
if abs(level - target) > 3e-3
  let failed = 1
  echo "comparator_sequence: det held at $&level, not at $&target"
end

if failed > 0
  echo "comparator_sequence: the trip measure failed"
else
  let offset = 1e3 * (trip[0] - trip[1]) / 2
  echo "held_det_v = $&level"
  echo "offset_mv = $&offset"
end
.endc
.end
