Comparator offset and threshold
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

* Each trip point is found by a successive-approximation search in one transient: after each strobe the bench moves
* the detector's bases down if the comparator decided 1 and up if it decided 0, by 8, 4, 2, 1 and 0.5 mV. The trip
* point of a kind lies between the highest det that decided 0 and the lowest one that decided 1, both read from det at
* the strobes, so det need not settle between them. Six strobes a kind bracket it to about 0.5 mV within 15.5 mV of
* the start, where twenty would be needed on a ramp.
* Kind low compares with shift low (held - T) from 8 mV under the held level, kind high with shift high (held + T)
* from 8 mV over it.

* Strobes: six of kind low from first_low and six of kind high from first_high, spacing apart. det follows the bases
* through the detector's 31 ns filter, and falls more slowly than it rises, so each kind's first strobe waits 200 ns
* after the bases step to its start, and the later ones spacing after the move before them.
* Each decision is read 8 ns after its strobe rises, and the move made from 8.5 to 10.5 ns, over 1.95 ns with 50 ps
* edges, so each move's area is its step times 2 ns.
.param first_low=240n first_high=1100n spacing=130n
.csparam first_low={first_low}
.csparam first_high={first_high}
.csparam spacing={spacing}
vmove_low move_low 0 pwl(0 0 {first_low+8.5n} 0 {first_low+8.55n} 8m {first_low+10.5n} 8m {first_low+10.55n} 0
+ {first_low+spacing+8.5n} 0 {first_low+spacing+8.55n} 4m {first_low+spacing+10.5n} 4m {first_low+spacing+10.55n} 0
+ {first_low+2*spacing+8.5n} 0 {first_low+2*spacing+8.55n} 2m {first_low+2*spacing+10.5n} 2m {first_low+2*spacing+10.55n} 0
+ {first_low+3*spacing+8.5n} 0 {first_low+3*spacing+8.55n} 1m {first_low+3*spacing+10.5n} 1m {first_low+3*spacing+10.55n} 0
+ {first_low+4*spacing+8.5n} 0 {first_low+4*spacing+8.55n} 0.5m {first_low+4*spacing+10.5n} 0.5m {first_low+4*spacing+10.55n} 0)
vmove_high move_high 0 pwl(0 0 {first_high+8.5n} 0 {first_high+8.55n} 8m {first_high+10.5n} 8m {first_high+10.55n} 0
+ {first_high+spacing+8.5n} 0 {first_high+spacing+8.55n} 4m {first_high+spacing+10.5n} 4m {first_high+spacing+10.55n} 0
+ {first_high+2*spacing+8.5n} 0 {first_high+2*spacing+8.55n} 2m {first_high+2*spacing+10.5n} 2m {first_high+2*spacing+10.55n} 0
+ {first_high+3*spacing+8.5n} 0 {first_high+3*spacing+8.55n} 1m {first_high+3*spacing+10.5n} 1m {first_high+3*spacing+10.55n} 0
+ {first_high+4*spacing+8.5n} 0 {first_high+4*spacing+8.55n} 0.5m {first_high+4*spacing+10.5n} 0.5m {first_high+4*spacing+10.55n} 0)
* Each search moves its own 1 F store: down after a 1, up after a 0
bstore_low 0 store_low i = (v(decision) > {vdd_dig/2} ? -1 : 1) * v(move_low) / 2n
cstore_low store_low 0 1
rstore_low store_low 0 1T
bstore_high 0 store_high i = (v(decision) > {vdd_dig/2} ? -1 : 1) * v(move_high) / 2n
cstore_high store_high 0 1
rstore_high store_high 0 1T
* kind is 0 for the low search and 1 for the high one, from 200 ns before its first strobe
vkind kind 0 pwl(0 0 {first_high-200n} 0 {first_high-199n} 1)

* Detector bases tied together, so det comes through the detector's own filter
* lift stands for the tank swing: a DC level that far above vcc gives a det above the one of that swing
* After the sample (to 40 ns) the bases step to the start of the low search, then follow the high one
vstart start 0 pwl(0 0 40n 0 41n 1)
bbase base_source 0 v = {vdd+lift} + v(start) * ((1 - v(kind)) * (v(store_low) - 8m) + v(kind) * (v(store_high) + 8m))
rbase_p base_source tank_p 100
rbase_n base_source tank_n 100
xdet tank_p tank_n det ib_det vcc 0 detector

* Control inputs through 100 ohm with 50 ps edges
* sample is high from the start, so the hold capacitor starts at det
vsample sample_source 0 pulse({vdd_dig} 0 40n 50p 50p 10u 20u)
rsample sample_source sample 100
vstrobe_low strobe_source strobe_1 pulse(0 {vdd_dig} {first_low} 50p 50p 5n {spacing} 6)
vstrobe_high strobe_1 0 pulse(0 {vdd_dig} {first_high} 50p 50p 5n {spacing} 6)
rstrobe strobe_source strobe 100
* shift goes high as the bases step to the high search's start
vshift shift_source 0 pwl(0 0 {first_high-198n} 0 {first_high-197.95n} {vdd_dig})
rshift shift_source shift 100
* swap stays low: each swap edge shares the latch input charge between hold and live. The decisions under both values
* of swap are the bench comparator_polarity.
rswap 0 swap 100

xcmp det sample strobe swap shift decision vdig 0 comparator

* Logic input as the decision load
xload_p load decision vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* reltol 2e-4 takes a fifth of the time points off each strobe and leaves every decision as at 1e-4.
* At 3e-4 the detector's follower stops one mismatch sample on a time step too small.
.option method=gear reltol=2e-4
.tran 10p {first_high+5*spacing+10n} 0 2n

.control
save det decision vdig
run
echo "comparator: transient done, measuring"

let half = mean(v(vdig))/2
let held = -1
meas tran held avg v(det) from=30n to=40n

* Trip point of each kind: halfway between the highest det that decided 0 and the lowest det that decided 1
let trip = vector(2)
let failed = 0
let kind = 0
while kind < 2
  let zero_max = -1
  let one_min = 10
  let j = 0
  while j < 6
    let t_strobe = first_low + (first_high - first_low)*kind + spacing*j
    let t_read = t_strobe + 8e-9
    let det_k = -1
    let dec_k = -1
    meas tran det_k find v(det) at=$&t_strobe
    meas tran dec_k find v(decision) at=$&t_read
    if det_k < -0.5 or dec_k < -0.5
      let failed = 1
    end
    if dec_k > half
      if det_k < one_min
        let one_min = det_k
      end
    else
      if det_k > zero_max
        let zero_max = det_k
      end
    end
    let j = j + 1
  end
  * A search that never saw both decisions, or saw a 1 under a 0, gives no trip point
  if zero_max < 0 or one_min > 5 or one_min < zero_max
    let failed = 1
    echo "comparator: no trip point for kind $&kind, highest 0 at $&zero_max, lowest 1 at $&one_min"
  end
  let trip[kind] = (zero_max + one_min)/2
  let kind = kind + 1
end

if failed > 0 or held < 0
  echo "comparator: the trip measure failed"
else
  let offset = 1e3*((trip[0] + trip[1])/2 - held)
  let threshold = 1e3*(trip[1] - trip[0])/2
  echo "offset_mv = $&offset"
  echo "threshold_mv = $&threshold"
end
.endc
.end
