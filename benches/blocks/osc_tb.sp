Oscillator core with cap bank, free-running transient
.include ../kit_tt.spice
.include ../../build/netlist/vco_core.spice
.include ../../build/netlist/cap_bank.spice
.include ../../spice/coils.spice
.param vdd=1.5 vdd_dig=1.2
.param code=63
.param tstop=30n window=4n
.csparam tstop={tstop} window={window}

* Split the code into bits, LSB first
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* Ramp the supplies in 1 ns
vvcc vcc 0 pwl(0 0 1n {vdd})
vvdig vdig 0 pwl(0 0 1n {vdd_dig})

* Feed the bias current through its source resistance
ibias vcc ib_vco pwl(0 0 1n 100u)
rbias vcc ib_vco 100k

* Drive the code bits through 100 ohm with 30 ps edges
vcode0 cd0 0 pulse(0 {vdd_dig*bit0} 1n 30p 30p 1 2)
vcode1 cd1 0 pulse(0 {vdd_dig*bit1} 1n 30p 30p 1 2)
vcode2 cd2 0 pulse(0 {vdd_dig*bit2} 1n 30p 30p 1 2)
vcode3 cd3 0 pulse(0 {vdd_dig*bit3} 1n 30p 30p 1 2)
vcode4 cd4 0 pulse(0 {vdd_dig*bit4} 1n 30p 30p 1 2)
vcode5 cd5 0 pulse(0 {vdd_dig*bit5} 1n 30p 30p 1 2)
rcode0 cd0 code0 100
rcode1 cd1 code1 100
rcode2 cd2 code2 100
rcode3 cd3 code3 100
rcode4 cd4 code4 100
rcode5 cd5 code5 100

* Build the tank
xcoil tank_p tank_n vcc tank_coil
xcore tank_p tank_n emit ib_vco vcc 0 vco_core
xbank tank_p tank_n code0 code1 code2 code3 code4 code5 vdig 0 cap_bank

* Load the tank and emit with estimated next stages
* (doubler quad collectors 8 fF and detector bases 2 fF a side, buffer input 20 fF)
xload_dbl_p tank_p 0 cparasitic C=8f
xload_dbl_n tank_n 0 cparasitic C=8f
xload_det_p tank_p 0 cparasitic C=2f
xload_det_n tank_n 0 cparasitic C=2f
xload_buf emit 0 cparasitic C=20f

* Kick the tank with 10 uA for 10 ps
ikick tank_n tank_p pulse(0 10u 1.2n 1p 1p 10p 1)

.option method=gear reltol=1e-4
.save v(tank_p) v(tank_n) v(emit) i(vvcc) i(vvdig)
.tran 0.5p {tstop} 0 0.5p

.control
run
let t_from = tstop - window
set failed = 0

* Clear every measure so that a failed one shows
let unset = 1e30
let t_first = unset
let t_last = unset
let tp_max = unset
let tp_min = unset
let emit_avg = unset
let icc_avg = unset
let idig_avg = unset
let proj_cos = unset
let proj_sin = unset
let amp_max = unset
let settle = unset

* Find 40 whole periods in the last window
let vdiff = v(tank_p) - v(tank_n)
meas tran t_first when vdiff=0 rise=1 td=$&t_from
meas tran t_last when vdiff=0 rise=41 td=$&t_from
if t_first >= unset or t_last >= unset
  echo "error: no oscillation in the last window"
  set failed = 1
else
  let freq = 40 / (t_last - t_first)

  * Measure swing, emitter level and supply currents over those periods
  meas tran tp_max max v(tank_p) from=$&t_first to=$&t_last
  meas tran tp_min min v(tank_p) from=$&t_first to=$&t_last
  meas tran emit_avg avg v(emit) from=$&t_first to=$&t_last
  meas tran icc_avg avg i(vvcc) from=$&t_first to=$&t_last
  meas tran idig_avg avg i(vvdig) from=$&t_first to=$&t_last
  meas tran amp_max max vdiff from=$&t_first to=$&t_last

  * Project emit onto the second harmonic
  let phase = 2 * pi * 2 * freq * time
  let emit_cos = v(emit) * cos(phase)
  let emit_sin = v(emit) * sin(phase)
  meas tran proj_cos integ emit_cos from=$&t_first to=$&t_last
  meas tran proj_sin integ emit_sin from=$&t_first to=$&t_last

  * Time the first crossing of 90% of the final differential amplitude
  if amp_max < unset
    let level = 0.9 * amp_max
    meas tran settle when vdiff=$&level rise=1
  end

  if tp_max >= unset or tp_min >= unset or emit_avg >= unset or icc_avg >= unset or idig_avg >= unset
    echo "error: a level or current measure failed"
    set failed = 1
  end
  if proj_cos >= unset or proj_sin >= unset or settle >= unset
    echo "error: the harmonic or settling measure failed"
    set failed = 1
  end
end

if $failed = 0
  let freq_ghz = freq / 1e9
  let swing_se_v = (tp_max - tp_min) / 2
  let emit_dc_v = emit_avg
  let emit_2f_v = 2 * sqrt(proj_cos^2 + proj_sin^2) / (t_last - t_first)
  let settle_ns = settle * 1e9
  let supply_ma = -icc_avg * 1e3
  let digital_ua = -idig_avg * 1e6

  * Take the headroom after the supply ramp: Vbe less base-collector forward bias less 0.25 V
  let after = time ge 2n
  let vbc1 = v(tank_n) - v(tank_p)
  let vbc2 = -vbc1
  let margin1 = v(tank_n) - v(emit) - vbc1 * (vbc1 gt 0) - 0.25
  let margin2 = v(tank_p) - v(emit) - vbc2 * (vbc2 gt 0) - 0.25
  let headroom_v = vecmin(after * margin1 + (1 - after) * 10)
  let headroom2 = vecmin(after * margin2 + (1 - after) * 10)
  if headroom2 < headroom_v
    let headroom_v = headroom2
  end
  let inside = (time ge t_first) and (time le t_last)
  let emit_min_v = vecmin(inside * v(emit) + (1 - inside) * 10)

  echo "freq_ghz = $&freq_ghz"
  echo "swing_se_v = $&swing_se_v"
  echo "emit_dc_v = $&emit_dc_v"
  echo "emit_2f_v = $&emit_2f_v"
  echo "emit_min_v = $&emit_min_v"
  echo "settle_ns = $&settle_ns"
  echo "headroom_v = $&headroom_v"
  echo "supply_ma = $&supply_ma"
  echo "digital_ua = $&digital_ua"
else
  echo "osc_tb failed"
end
.endc
.end
