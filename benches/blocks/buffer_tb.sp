Output buffer into 50 ohm
.include ../kit_tt.spice
.include ../../build/netlist/buffer.spice
.include ../../spice/coils.spice
.param vdd=1.5 vdd_dig=1.2
.option method=gear reltol=1e-4

* match coil value chosen with the series MIM inside the buffer
.param l_match=290p

* One buffer per output frequency
.subckt case emit_emf vdd_case
* Stand-in for the oscillator's common-emitter node: 30 ohm source.
* The EMFs below reproduce the whole circuit's output at 28 and 30 GHz at fast_hot (about 45 mV at emit).
r_src emit_emf emit 30

* bias current with its source impedance
i_bias vdd_case ib_buf 100u
r_bias vdd_case ib_buf 100k

xdut emit out_int out base bias_hbt ib_buf vdd_case 0 buffer
x_base base bias_hbt buffer_coil l=140p
x_coil out_int vdd_case buffer_coil l={l_match}
r_load out 0 50
.ends case

v_emf_28 emf_28 0 dc 0.65 sin(0.65 0.058 28e9)
v_dd_28 vdd_28 0 {vdd}
x_28 emf_28 vdd_28 case

v_emf_29 emf_29 0 dc 0.65 ac 1 sin(0.65 0.060 29e9)
v_dd_29 vdd_29 0 {vdd}
x_29 emf_29 vdd_29 case

v_emf_30 emf_30 0 dc 0.65 sin(0.65 0.061 30e9)
v_dd_30 vdd_30 0 {vdd}
x_30 emf_30 vdd_30 case

* The oscillator's emit level rises by about 0.12 V within 0.6 ns of start-up, and C1 passes that step to the base.
v_emf_start emf_start_ac 0 dc 0.65 sin(0.65 0.061 30e9)
v_rise emf_start emf_start_ac pwl(0 -0.12 0.2n -0.12 0.6n 0)
v_dd_start vdd_start 0 {vdd}
x_start emf_start vdd_start case

.control
save v_emf_29#branch x_29.xdut.casb @v_dd_28[i] @v_dd_29[i] @v_dd_30[i]
save x_28.out x_29.out x_30.out x_29.emit x_29.bias_hbt
save x_28.base x_28.xdut.mid x_28.out_int
save x_29.base x_29.xdut.mid x_29.out_int
save x_30.base x_30.xdut.mid x_30.out_int
save x_start.xdut.mid x_start.out_int

* settle 1 ns, then measure over 1 ns, a whole number of periods at 28, 29 and 30 GHz
echo "running transient"
tran 0.25p 2n 0 0.5p
if length(time) < 10
  echo "transient failed"
  quit 1
end
linearize
define lower(a, b) (a + b - abs(a - b))/2
let window = time ge 1e-9
define average(x) mean(x*window)/mean(window)
define amp(x, f) 2*sqrt(average(x*cos(2*pi*f*time))^2 + average(x*sin(2*pi*f*time))^2)
define lowest(x) vecmin(x + 10*(1 - window))
define highest(x) vecmax(x - 10*(1 - window))

* Take the headroom margin as the lowest Vce less 0.25 V, which covers the rule whenever the base-collector junction is forward biased.

foreach freq 28 29 30
  let out = v(x_{$freq}.out)
  let a = amp(out, {$freq}e9)
  let pout_{$freq}_dbm = 10*log10(a^2/(2*50)/1e-3)
  let idd_{$freq}_ma = -1e3*average(@v_dd_{$freq}[i])
  let base = v(x_{$freq}.base)
  let mid = v(x_{$freq}.xdut.mid)
  let top = v(x_{$freq}.out_int)
  let vce_ce_{$freq} = lowest(mid)
  let vce_cas_{$freq} = lowest(top - mid)
  let vce_top_{$freq} = highest(top - mid)
  let margin_ce_{$freq} = vce_ce_{$freq} - 0.25
  let margin_cas_{$freq} = vce_cas_{$freq} - 0.25
  let swing_{$freq}_v = amp(top, {$freq}e9)
end

let pout_dbm = pout_29_dbm
let idd_ma = idd_29_ma
let emit_v = amp(v(x_29.emit), 29e9)

* worst case over the three frequencies
let vce_ce_v = lower(lower(vce_ce_28, vce_ce_29), vce_ce_30)
let vce_cas_v = lower(lower(vce_cas_28, vce_cas_29), vce_cas_30)
let vce_max_v = -lower(lower(-vce_top_28, -vce_top_29), -vce_top_30)
let vce_ref_v = lowest(v(x_29.bias_hbt))

* cascode Vce over the start-up step, from time zero
let vce_start_min_v = vecmin(v(x_start.out_int) - v(x_start.xdut.mid))
let vce_start_max_v = vecmax(v(x_start.out_int) - v(x_start.xdut.mid))
let headroom_ce_v = lower(lower(margin_ce_28, margin_ce_29), margin_ce_30)
let headroom_cas_v = lower(lower(margin_cas_28, margin_cas_29), margin_cas_30)

echo "pout_28_dbm = $&pout_28_dbm"
echo "pout_dbm = $&pout_dbm"
echo "pout_30_dbm = $&pout_30_dbm"
echo "idd_28_ma = $&idd_28_ma"
echo "idd_ma = $&idd_ma"
echo "idd_30_ma = $&idd_30_ma"
echo "emit_v = $&emit_v"
echo "out_int_swing_v = $&swing_29_v"
echo "vce_ce_v = $&vce_ce_v"
echo "vce_cas_v = $&vce_cas_v"
echo "vce_max_v = $&vce_max_v"
echo "vce_start_min_v = $&vce_start_min_v"
echo "vce_start_max_v = $&vce_start_max_v"
echo "vce_ref_v = $&vce_ref_v"
let casb_v = average(v(x_29.xdut.casb))
echo "casb_v = $&casb_v"
echo "headroom_ce_v = $&headroom_ce_v"
echo "headroom_cas_v = $&headroom_cas_v"

* small-signal input capacitance at emit
ac lin 1 29e9 29e9
let y_in = -i(v_emf_29)/v(x_29.emit)
let cin_ff = 1e15*imag(y_in)/(2*pi*29e9)
let rin_ohm = 1/real(y_in)
echo "cin_ff = $&cin_ff"
echo "rin_ohm = $&rin_ohm"
.endc
.end
