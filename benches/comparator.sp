Comparator offset and thresholds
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

* Three trip points, each found by a successive-approximation search after its own sample: after each strobe the
* bench moves the detector's bases down if the comparator decided 1 and up if it decided 0, by 8, 4, 2, 1 and 0.5 mV.
* A trip point lies between the latest det that decided 0 and the latest one that decided 1, both read from det at
* the strobes, so det need not settle between them. Six strobes bracket it to about 0.5 mV within 15.5 mV of the start.
* The strobes pull the held sample by up to about 1 mV over a search, so an early decision can disagree with a later
* one at a nearby det; the latest pair gives the trip point as the search ends.
*   a: shift low, swap low, from 17 mV under the held level: held - T_fall + offset
*   b: shift low, swap high, from the same start: held - T_fall - offset
*   c: shift high, swap low, from 3.5 mV over the held level: held + T_rise + offset
* The offset is half the difference of a and b, which share their threshold, so it stands apart from the thresholds.
* det follows the bases through the detector's filter and falls more slowly than it rises, so each search's first
* strobe waits 200 ns after the bases step to its start, and the later ones come spacing apart.
.param first_a=240n first_b=1300n first_c=2360n spacing=130n
.csparam first_a={first_a}
.csparam first_b={first_b}
.csparam first_c={first_c}
.csparam spacing={spacing}

* Moves: each decision is read 8 ns after its strobe rises, and the move made from 8.5 to 10.5 ns, over 1.95 ns with
* 50 ps edges, so each move's area is its step times 2 ns
vmove_a move_a 0 pwl(0 0 {first_a+8.5n} 0 {first_a+8.55n} 8m {first_a+10.5n} 8m {first_a+10.55n} 0
+ {first_a+1*spacing+8.5n} 0 {first_a+1*spacing+8.55n} 4m {first_a+1*spacing+10.5n} 4m {first_a+1*spacing+10.55n} 0
+ {first_a+2*spacing+8.5n} 0 {first_a+2*spacing+8.55n} 2m {first_a+2*spacing+10.5n} 2m {first_a+2*spacing+10.55n} 0
+ {first_a+3*spacing+8.5n} 0 {first_a+3*spacing+8.55n} 1m {first_a+3*spacing+10.5n} 1m {first_a+3*spacing+10.55n} 0
+ {first_a+4*spacing+8.5n} 0 {first_a+4*spacing+8.55n} 0.5m {first_a+4*spacing+10.5n} 0.5m {first_a+4*spacing+10.55n} 0)
vmove_b move_b 0 pwl(0 0 {first_b+8.5n} 0 {first_b+8.55n} 8m {first_b+10.5n} 8m {first_b+10.55n} 0
+ {first_b+1*spacing+8.5n} 0 {first_b+1*spacing+8.55n} 4m {first_b+1*spacing+10.5n} 4m {first_b+1*spacing+10.55n} 0
+ {first_b+2*spacing+8.5n} 0 {first_b+2*spacing+8.55n} 2m {first_b+2*spacing+10.5n} 2m {first_b+2*spacing+10.55n} 0
+ {first_b+3*spacing+8.5n} 0 {first_b+3*spacing+8.55n} 1m {first_b+3*spacing+10.5n} 1m {first_b+3*spacing+10.55n} 0
+ {first_b+4*spacing+8.5n} 0 {first_b+4*spacing+8.55n} 0.5m {first_b+4*spacing+10.5n} 0.5m {first_b+4*spacing+10.55n} 0)
vmove_c move_c 0 pwl(0 0 {first_c+8.5n} 0 {first_c+8.55n} 8m {first_c+10.5n} 8m {first_c+10.55n} 0
+ {first_c+1*spacing+8.5n} 0 {first_c+1*spacing+8.55n} 4m {first_c+1*spacing+10.5n} 4m {first_c+1*spacing+10.55n} 0
+ {first_c+2*spacing+8.5n} 0 {first_c+2*spacing+8.55n} 2m {first_c+2*spacing+10.5n} 2m {first_c+2*spacing+10.55n} 0
+ {first_c+3*spacing+8.5n} 0 {first_c+3*spacing+8.55n} 1m {first_c+3*spacing+10.5n} 1m {first_c+3*spacing+10.55n} 0
+ {first_c+4*spacing+8.5n} 0 {first_c+4*spacing+8.55n} 0.5m {first_c+4*spacing+10.5n} 0.5m {first_c+4*spacing+10.55n} 0)
* Each search moves its own 1 F store: down after a 1, up after a 0
bstore_a 0 store_a i = (v(decision) > {vdd_dig/2} ? -1 : 1) * v(move_a) / 2n
cstore_a store_a 0 1
rstore_a store_a 0 1T
bstore_b 0 store_b i = (v(decision) > {vdd_dig/2} ? -1 : 1) * v(move_b) / 2n
cstore_b store_b 0 1
rstore_b store_b 0 1T
bstore_c 0 store_c i = (v(decision) > {vdd_dig/2} ? -1 : 1) * v(move_c) / 2n
cstore_c store_c 0 1
rstore_c store_c 0 1T

* Each search's window: its weight is 1 from its sample's fall until its last strobe, and the bases sit at the held
* level outside the windows, while sample is high
vwin_a win_a 0 pwl(0 0 40n 0 41n 1 {first_a+5*spacing+10n} 1 {first_a+5*spacing+11n} 0)
vwin_b win_b 0 pwl(0 0 {first_b-200n} 0 {first_b-199n} 1 {first_b+5*spacing+10n} 1 {first_b+5*spacing+11n} 0)
vwin_c win_c 0 pwl(0 0 {first_c-200n} 0 {first_c-199n} 1 {first_c+5*spacing+10n} 1 {first_c+5*spacing+11n} 0)

* Detector bases tied together, so det comes through the detector's own filter
* lift stands for the tank swing: a DC level that far above vcc gives a det above the one of that swing
bbase base_source 0 v = {vdd+lift} + v(win_a) * (v(store_a) - 17m) + v(win_b) * (v(store_b) - 17m) + v(win_c) * (v(store_c) + 3.5m)
rbase_p base_source tank_p 100
rbase_n base_source tank_n 100
xdet tank_p tank_n det ib_det vcc 0 detector

* Control inputs through 100 ohm with 50 ps edges
* sample is high from the start, and again for 200 ns before searches b and c, so each search holds its own sample
vsample sample_source 0 pwl(0 {vdd_dig} 40n {vdd_dig} 40.05n 0
+ {first_b-440n} 0 {first_b-439.95n} {vdd_dig} {first_b-200n} {vdd_dig} {first_b-199.95n} 0
+ {first_c-440n} 0 {first_c-439.95n} {vdd_dig} {first_c-200n} {vdd_dig} {first_c-199.95n} 0)
rsample sample_source sample 100
vstrobe_a strobe_source strobe_1 pulse(0 {vdd_dig} {first_a} 50p 50p 5n {spacing} 6)
vstrobe_b strobe_1 strobe_2 pulse(0 {vdd_dig} {first_b} 50p 50p 5n {spacing} 6)
vstrobe_c strobe_2 0 pulse(0 {vdd_dig} {first_c} 50p 50p 5n {spacing} 6)
rstrobe strobe_source strobe 100
* swap changes only while sample is high, because each swap edge shares the latch input charge between hold and live
vswap swap_source 0 pwl(0 0 {first_b-400n} 0 {first_b-399.95n} {vdd_dig} {first_c-400n} {vdd_dig} {first_c-399.95n} 0)
rswap swap_source swap 100
* shift goes high 10 ns after search c's sample falls, since it must stay low while sample is high
vshift shift_source 0 pwl(0 0 {first_c-190n} 0 {first_c-189.95n} {vdd_dig})
rshift shift_source shift 100

xcmp det sample strobe swap shift decision vdig 0 comparator

* Logic input as the decision load
xload_p load decision vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* reltol 2e-4 takes a fifth of the time points off each strobe and leaves every decision as at 1e-4.
* At 3e-4 the detector's follower stops one mismatch sample on a time step too small.
.option method=gear reltol=2e-4
.tran 10p {first_c+5*spacing+10n} 0 2n

.control
save det decision vdig
run
echo "comparator: transient done, measuring"

let half = mean(v(vdig))/2
let held = vector(3)
let held_k = -1
meas tran held_k avg v(det) from=30n to=40n
let held[0] = held_k
let t_from = first_b - 210e-9
let t_to = first_b - 200e-9
let held_k = -1
meas tran held_k avg v(det) from=$&t_from to=$&t_to
let held[1] = held_k
let t_from = first_c - 210e-9
let t_to = first_c - 200e-9
let held_k = -1
meas tran held_k avg v(det) from=$&t_from to=$&t_to
let held[2] = held_k

* Trip point of each search, against its own held level: halfway between the latest det that decided 0 and the
* latest det that decided 1
let firsts = vector(3)
let firsts[0] = first_a
let firsts[1] = first_b
let firsts[2] = first_c
let trip = vector(3)
let failed = 0
let search = 0
while search < 3
  let zero_last = -1
  let one_last = -1
  let j = 0
  while j < 6
    let t_strobe = firsts[search] + spacing*j
    let t_read = t_strobe + 8e-9
    let det_k = -1
    let dec_k = -1
    meas tran det_k find v(det) at=$&t_strobe
    meas tran dec_k find v(decision) at=$&t_read
    if det_k < -0.5 or dec_k < -0.5
      let failed = 1
    end
    if dec_k > half
      let one_last = det_k
    else
      let zero_last = det_k
    end
    let j = j + 1
  end
  * A search that never saw both decisions gives no trip point
  if zero_last < 0 or one_last < 0 or held[search] < 0
    let failed = 1
    echo "comparator: no trip point in search $&search, latest 0 at $&zero_last, latest 1 at $&one_last"
  end
  let trip[search] = (zero_last + one_last)/2 - held[search]
  let search = search + 1
end

if failed > 0
  echo "comparator: the trip measure failed"
else
  let offset = 1e3*(trip[0] - trip[1])/2
  let threshold_fall = -1e3*(trip[0] + trip[1])/2
  let threshold_rise = 1e3*trip[2] - offset
  echo "offset_mv = $&offset"
  echo "threshold_fall_mv = $&threshold_fall"
  echo "threshold_rise_mv = $&threshold_rise"
end
.endc
.end
