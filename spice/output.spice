* Output stage of the quadrupler

* Buffer with its two coils. The base coil tunes out the stage's input capacitance and, with the buffer's input MIM,
* steps the emit swing up at the base while emit sees about 50 ohm. The match coil, with the buffer's shunt rppd and
* series MIM, presents 50 ohm at out.
.subckt output emit out ib_buf vcc vss
xbuffer emit out_int out base bias_hbt ib_buf vcc vss buffer
xbase base bias_hbt buffer_coil l=140p
xmatch out_int vcc buffer_coil l=290p
.ends output
