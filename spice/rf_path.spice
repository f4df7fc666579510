* RF path of the quadrupler

* Core, tank coil, detector and the output stage (spice/output.spice): the whole circuit but the comparator, whose input det is a port.
* The core comes from the bench's cells, drawn and extracted or as spice/core.spice.
.subckt rf_path ref_p ref_n out det code0 code1 code2 code3 code4 code5 ib_vco ib_dbl ib_buf ib_det vcc vdd vss
xcore ref_p ref_n tank_p tank_n emit code0 code1 code2 code3 code4 code5 ib_vco ib_dbl vcc vdd vss core
xtank tank_p tank_n vcc tank_coil
xdetector tank_p tank_n det ib_det vcc vss detector
xoutput emit out ib_buf vcc vss output
.ends rf_path
