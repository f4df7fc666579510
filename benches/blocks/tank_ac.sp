Tank resonance over all codes, small signal
.include ../kit_tt.spice
.include ../../build/netlist/vco_core.spice
.include ../../build/netlist/cap_bank.spice
.include ../../spice/coils.spice
.param vdd=1.5 vdd_dig=1.2
.param code=0

* The mirror takes only about 5 uA here, a twentieth of its bias. The pair's small-signal gm then
* sits near the large-signal value that holds the running amplitude, so the excess phase of gm adds
* about as much capacitance as it does in the transient. At full bias the peak lands 1.4 to 2.7%
* below the transient frequency.
.param ib_ac=10u

* Split the code into bits, LSB first
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* Apply the supplies and bias
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdd_dig}
ibias 0 ib_vco {ib_ac}
rbias ib_vco 0 100k

* Hold the code bits through 100 ohm
vcode0 cd0 0 {vdd_dig*bit0}
vcode1 cd1 0 {vdd_dig*bit1}
vcode2 cd2 0 {vdd_dig*bit2}
vcode3 cd3 0 {vdd_dig*bit3}
vcode4 cd4 0 {vdd_dig*bit4}
vcode5 cd5 0 {vdd_dig*bit5}
rcode0 cd0 code0 100
rcode1 cd1 code1 100
rcode2 cd2 code2 100
rcode3 cd3 code3 100
rcode4 cd4 code4 100
rcode5 cd5 code5 100

* Build the tank with the pair at its balanced point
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

* Drive a differential test current
iprobe tank_n tank_p dc 0 ac 1

.option method=gear reltol=1e-4
.save v(tank_p) v(tank_n)

.control
set failed = 0
set f_previous = 0
set step_max = 0
set step_code = 0
let code_index = 0

* Sweep every code and take the peak of |Z|
while code_index < 64
  alterparam code = $&code_index
  reset
  ac lin 1101 11.5e9 17e9

  * Fit a parabola through the largest |Z| sample and its neighbours
  let zmag = mag(v(tank_p) - v(tank_n))
  let index = vector(length(zmag))
  let top = vecmax(zmag)
  let k = mean((zmag eq top) * index) * length(zmag)
  let f_peak = -1
  if k < 1 or k > length(zmag) - 2
    echo "error: resonance outside the sweep at code $&code_index"
    set failed = 1
  else
    let below = zmag[k - 1]
    let above = zmag[k + 1]
    let spacing = real(frequency[1] - frequency[0])
    let f_peak = real(frequency[k]) + spacing * 0.5 * (below - above) / (below - 2 * top + above)
  end
  let f_ghz = f_peak / 1e9
  echo "code $&code_index resonance $&f_ghz GHz"
  if code_index = 0
    set f_code0 = "$&f_ghz"
  end
  if code_index = 31
    set f_code31 = "$&f_ghz"
  end
  if code_index = 32
    set f_code32 = "$&f_ghz"
  end
  if code_index = 63
    set f_code63 = "$&f_ghz"
  end

  * Track the largest step between adjacent codes
  if code_index > 0
    let step = abs($f_previous - f_ghz) * 1e3
    let largest = $step_max
    if step > largest
      set step_max = "$&step"
      set step_code = "$&code_index"
    end
  end
  set f_previous = "$&f_ghz"
  destroy all
  let code_index = code_index + 1
end

if $failed = 0
  echo "f_code0_ghz = $f_code0"
  echo "f_code31_ghz = $f_code31"
  echo "f_code32_ghz = $f_code32"
  echo "f_code63_ghz = $f_code63"
  echo "f_step_max_mhz = $step_max"
  echo "f_step_max_code = $step_code"
else
  echo "tank_ac failed"
end
.endc
.end
