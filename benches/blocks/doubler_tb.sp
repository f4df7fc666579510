Doubler injection into a stand-in tank
.include ../kit_tt.spice
.include ../../build/netlist/doubler.spice
.include ../../spice/coils.spice
.param vdd=1.5 vdd_dig=1.2
.option method=gear reltol=1e-4

.param fref=7.25e9 emf_full=0.6 emf_half=0.3

* One doubler per reference amplitude
.subckt case ref_emf_p ref_emf_n tank_p_sense tank_n_sense vdd_case
* 100 ohm differential source
r_src_p ref_emf_p ref_p 50
r_src_n ref_emf_n ref_n 50

* bias current with its source impedance
i_bias vdd_case ib_dbl 100u
r_bias vdd_case ib_dbl 100k

xdut ref_p ref_n tank_p tank_n ib_dbl vdd_case 0 doubler

* Stand-in for the oscillator tank: the tank coil with a fixed MIM near 14.5 GHz.
* Zero-volt sources measure the current that the doubler draws from each tank node.
v_sense_p tank_p_sense tank_p 0
v_sense_n tank_n_sense tank_n 0
x_coil tank_p_sense tank_n_sense vdd_case tank_coil
x_tank_cap tank_p_sense tank_n_sense cap_cmim w=12.5e-6 l=12.5e-6 m=1
.ends case

* 0.3 V at the pins
v_emf_p_full emf_p_full 0 dc 0 sin(0 {emf_full/2} {fref})
v_emf_n_full emf_n_full 0 dc 0 sin(0 {-emf_full/2} {fref})
v_dd_full vdd_full 0 {vdd}
x_full emf_p_full emf_n_full sp_full sn_full vdd_full case

* 0.15 V at the pins
v_emf_p_half emf_p_half 0 dc 0 sin(0 {emf_half/2} {fref})
v_emf_n_half emf_n_half 0 dc 0 sin(0 {-emf_half/2} {fref})
v_dd_half vdd_half 0 {vdd}
x_half emf_p_half emf_n_half sp_half sn_half vdd_half case

.control
save x_full.ref_p x_full.ref_n x_half.ref_p x_half.ref_n
save @v_dd_full[i] @v_dd_half[i] v.x_full.v_sense_p#branch v.x_full.v_sense_n#branch v.x_half.v_sense_p#branch v.x_half.v_sense_n#branch
save vdd_full x_full.tank_p x_full.tank_n x_full.xdut.base_p x_full.xdut.base_n x_full.xdut.emit_p x_full.xdut.source_p

* settle 4 ns, then measure over 20 reference periods
echo "running transient"
tran 0.5p 6.758620690n 4n 1p
if length(time) < 10
  echo "transient failed"
  quit 1
end
linearize
let w = 2*pi*7.25e9*time

* harmonic amplitude over whole periods
define amp(x, k) 2*sqrt(mean(x*cos(k*w))^2 + mean(x*sin(k*w))^2)
define upper(a, b) (a + b + abs(a - b))/2

* Both currents are taken as half the difference of the two collector currents.
* The oscillator's fundamental is then 2 x 1.8 mA / pi for its 1.8 mA tail.
let iosc = 2*1.8e-3/pi
let id_full = (i(v.x_full.v_sense_p) - i(v.x_full.v_sense_n))/2
let id_half = (i(v.x_half.v_sense_p) - i(v.x_half.v_sense_n))/2
let vpin_full = v(x_full.ref_p) - v(x_full.ref_n)
let vpin_half = v(x_half.ref_p) - v(x_half.ref_n)

let ref_pin_v = amp(vpin_full, 1)
let i2f_ua = 1e6*amp(id_full, 2)
let i1f_ua = 1e6*amp(id_full, 1)
let i3f_ua = 1e6*amp(id_full, 3)
let rho = amp(id_full, 2)/iosc
let idd_ma = -1e3*mean(@v_dd_full[i])
let tank_2f_v = amp(v(x_full.tank_p) - v(x_full.tank_n), 2)
let ref_pin_half_v = amp(vpin_half, 1)
let i2f_half_ua = 1e6*amp(id_half, 2)
let rho_half = amp(id_half, 2)/iosc
let idd_half_ma = -1e3*mean(@v_dd_half[i])

* Check the quad against the headroom rule with the oscillator's own 0.2 V single-ended swing at 2f.
* The stand-in tank swings less, so the collector low point is taken as vdd - 0.2 V.
let base_p = v(x_full.xdut.base_p)
let base_n = v(x_full.xdut.base_n)
let base_high = upper(vecmax(base_p), vecmax(base_n))
let quad_vbe = mean(upper(base_p, base_n) - v(x_full.xdut.emit_p))
let quad_headroom_v = quad_vbe - 0.25 - (base_high - (mean(v(vdd_full)) - 0.2))

* saturation of the lower pair and sinks
let pair_vds_min_v = vecmin(v(x_full.xdut.emit_p) - v(x_full.xdut.source_p))
let sink_vds_min_v = vecmin(v(x_full.xdut.source_p))


echo "ref_pin_v = $&ref_pin_v"
echo "i2f_ua = $&i2f_ua"
echo "i1f_ua = $&i1f_ua"
echo "i3f_ua = $&i3f_ua"
echo "rho = $&rho"
echo "idd_ma = $&idd_ma"
echo "tank_2f_v = $&tank_2f_v"
echo "ref_pin_half_v = $&ref_pin_half_v"
echo "i2f_half_ua = $&i2f_half_ua"
echo "rho_half = $&rho_half"
echo "idd_half_ma = $&idd_half_ma"
echo "quad_vbe = $&quad_vbe"
echo "quad_headroom_v = $&quad_headroom_v"
echo "pair_vds_min_v = $&pair_vds_min_v"
echo "sink_vds_min_v = $&sink_vds_min_v"
.endc
.end
