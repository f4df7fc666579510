* Output stage of the quadrupler

* Buffer between its coils: the input coil tunes out the buffer's input capacitance at 28 to 30 GHz, and the match
* coil, with the buffer's shunt resistor and series MIM, presents 50 ohm at out.
.subckt output emit out ib_buf vcc vss
xinput emit in buffer_coil l=250p
xbuffer in out_int out ib_buf vcc vss buffer
xmatch out_int vcc buffer_coil l=290p
.ends output
