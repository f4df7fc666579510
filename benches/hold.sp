Comparator hold droop at the highest det level and the lowest digital supply
.include kit_tt.spice
.include ../build/netlist/comparator.spice
.param vdd=1.5 vdd_dig=1.2

* Lowest digital supply, whatever the corner
vlow vlow 0 {1.14 + 0}

* det at 0.8 V through 1 kohm, the top of its range
vdet det_source 0 0.8
rdet det_source det 1k

* Sample for 95 ns, one strobe, then hold for 400 ns
vsample sample_source 0 pulse(0 1.14 5n 50p 50p 95n 10u)
rsample sample_source sample 100
vstrobe strobe_source 0 pulse(0 1.14 112n 50p 50p 5n 10u)
rstrobe strobe_source strobe 100
rswap 0 swap 100

xcmp det sample strobe swap decision vlow 0 comparator

* Logic input as the decision load
xload_p load decision vlow vlow sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4
.tran 10p 520n 0 50p

.control
save xcmp.hold
run
meas tran hold_start find v(xcmp.hold) at=119n
meas tran hold_end find v(xcmp.hold) at=519n
let droop = 1e3*(hold_start - hold_end)
echo "droop_mv = $&droop"
.endc
.end
