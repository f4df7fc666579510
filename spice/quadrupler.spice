* Injection-locked frequency quadrupler

* Whole circuit: the RF path (spice/rf_path.spice) and the comparator on its detector output.
.subckt quadrupler ref_p ref_n out code0 code1 code2 code3 code4 code5 sample strobe swap shift decision
+ ib_vco ib_dbl ib_buf ib_det vcc vdd vss
xrf ref_p ref_n out det code0 code1 code2 code3 code4 code5 ib_vco ib_dbl ib_buf ib_det vcc vdd vss rf_path
xcomparator det sample strobe swap shift decision vdd vss comparator
.ends quadrupler
