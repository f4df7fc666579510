Detector testbench
.include ../kit_tt.spice
.include ../../build/netlist/detector.spice
.param vdd=1.5 vdd_dig=1.2
.param freq=14.5g beat=20meg

* Supplies and bias
vcc vcc 0 {vdd}
vdig vdig 0 {vdd_dig}
ibias 0 ib_det 100u
rbias ib_det 0 100k

* Tank drive: amplitude steps of 300 ns, then a second tone for the beat
venv envelope 0 pwl(0 0.15 300n 0.15 301n 0.2 600n 0.2 601n 0.25 900n 0.25 901n 0.3 1200n 0.3 1201n 0.2)
vtone tone 0 pwl(0 0 1200n 0 1201n 0.05)
bsource_p drive_p 0 v = vdd + v(envelope)*sin(6.283185307*freq*time) + v(tone)*sin(6.283185307*(freq+beat)*time)
bsource_n drive_n 0 v = vdd - v(envelope)*sin(6.283185307*freq*time) - v(tone)*sin(6.283185307*(freq+beat)*time)
rsource_p drive_p tank_p 100
rsource_n drive_n tank_n 100

xdet tank_p tank_n det ib_det vcc 0 detector

* Comparator load: hold and live capacitors behind their switches
xhold_n det vdig hold 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhold_p det 0 hold vdig sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xhold_c hold 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xlive_n det vdig live 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlive_p det 0 live vdig sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xlive_c live 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

.option method=gear reltol=1e-4
.tran 2p 1500n 0 2p

.control
save det tank_p drive_p i(vcc)
run
echo "detector: transient done, measuring"

* Preset every result so that a failed measure shows
let det_0p15 = -1
let det_0p2 = -1
let det_0p25 = -1
let det_0p3 = -1
let det_beat = -1
let beat_max = -1
let beat_min = 1
let ripple_max = -1
let ripple_min = 1
let settle_time = -1
let power_real = 0
let power_reactive = 0
let supply = 0

* Average det at the end of each step
meas tran det_0p15 avg v(det) from=280n to=300n
meas tran det_0p2 avg v(det) from=580n to=600n
meas tran det_0p25 avg v(det) from=880n to=900n
meas tran det_0p3 avg v(det) from=1180n to=1200n
meas tran det_beat avg v(det) from=1400n to=1500n
meas tran beat_max max v(det) from=1400n to=1500n
meas tran beat_min min v(det) from=1400n to=1500n
meas tran ripple_max max v(det) from=880n to=900n
meas tran ripple_min min v(det) from=880n to=900n
meas tran supply avg i(vcc) from=580n to=600n

* Settle to within 1 mV after the step from 0.2 to 0.25 V
let settle_level = det_0p25 - 1e-3
meas tran settle_time when v(det)=settle_level rise=1 from=601n

* Tank load at 0.2 V: in-phase and quadrature parts of the drive current, over whole cycles
let drive_current = (v(drive_p) - v(tank_p))/100
let phase_sin = sin(6.283185307*14.5e9*time)
let phase_cos = cos(6.283185307*14.5e9*time)
let product_real = drive_current*phase_sin
let product_reactive = drive_current*phase_cos
let product_swing = v(tank_p)*phase_sin
meas tran power_real avg product_real from=500n to=600n
meas tran power_reactive avg product_reactive from=500n to=600n
meas tran swing_fit avg product_swing from=500n to=600n

if det_0p15 < 0 or det_0p2 < 0 or det_0p25 < 0 or det_0p3 < 0 or det_beat < 0
  echo "detector: a level measure failed"
else
  let gain = (det_0p25 - det_0p15)/0.1
  echo "det_0p15_v = $&det_0p15"
  echo "det_0p2_v = $&det_0p2"
  echo "det_0p25_v = $&det_0p25"
  echo "det_0p3_v = $&det_0p3"
  echo "det_beat_v = $&det_beat"
  echo "gain = $&gain"
end
if beat_max < 0 or ripple_max < 0
  echo "detector: a ripple measure failed"
else
  let ripple = 1e3*(beat_max - beat_min)
  let ripple_carrier = 1e3*(ripple_max - ripple_min)
  echo "ripple_mv = $&ripple"
  echo "ripple_carrier_mv = $&ripple_carrier"
end
if settle_time < 0
  echo "detector: the settling measure failed"
else
  let settle = 1e9*(settle_time - 601e-9)
  echo "settle_ns = $&settle"
end
if power_real = 0 or power_reactive = 0 or supply = 0
  echo "detector: a load measure failed"
else
  let amplitude = 2*swing_fit
  let tank_r = amplitude/(2*power_real)/1e3
  let tank_c = 1e15*2*power_reactive/(6.283185307*14.5e9*amplitude)
  let current = -1e6*supply
  echo "tank_swing_v = $&amplitude"
  echo "tank_r_kohm = $&tank_r"
  echo "tank_c_ff = $&tank_c"
  echo "supply_ua = $&current"
end
.endc
.end
