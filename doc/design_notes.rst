Design notes
============

Each note is a failure met while the circuit and its layout were built, with its cause and the fix that was taken.

Oscillator and bank
-------------------

Tuning range set too high
   The first fixed MIM put the tank at 14.58 to 12.50 GHz in the small-signal sweep. It was retuned on transient frequencies at the corner edges, not on the sweep.

Small-signal peak below the running frequency
   At full bias the peak of the small-signal impedance sat 1.4 to 3.6% below the transient frequency, because the pair's excess transconductance phase adds capacitance that the running oscillator does not have. Tuned on the sweep alone, code 63 at fast_hot ran at 14.24 GHz and missed 14.0 GHz. The tuning bench now scales the sweep onto transients at codes 0 and 63.

A 1.8 mA tail breaks the headroom rule at fast_hot
   The tank's parallel resistance is higher at 16.4 GHz than the plan assumed, so 1.8 mA gave 0.31 V single-ended and only 12 mV of headroom at code 0. A longer-channel tail of 1.4 mA gives 0.22 V and 0.15 V of headroom.

Slow settling of the largest bank group
   A minimum inverter on the 32-unit group took about 20 ns to discharge its switch nodes. Each inverter is now scaled with its group.

Range margin lost to the real loads
   With the real doubler and buffer on the tank, code 0 at slow_cold ran at only 30.01 GHz at the output. The fixed MIM halves went from 6.44 to 6.34 um, which gives 30.28 GHz there and 27.77 GHz at code 63 at fast_hot.

14 GHz tone 18 dBc below the carrier
   The first coil model was two uncoupled 225 pH halves, so the tank's common mode saw about 20 ohm at 14 GHz. The doubler's quad is itself a push-push pair and drives about 0.35 mA of common-mode current at twice the reference, which stood as 8.7 mV of common mode on the tank and reached emit through the DC-coupled bases (6.8 mV at emit, 16 mV at the output). A symmetric centre-tapped spiral couples its halves, so the coil is now modelled with k = 0.5 (150 pH a half, 75 pH of common mode a side). The 14 GHz tone fell to 29 dBc at typical, and the carrier at emit rose from 29 to 46 mV because the tank no longer carries a large common mode at the output frequency.

Pair past the saturation rule on the extracted core
   With four pair devices at a lower current density, and the bank retuned so that code 0 reaches 32 GHz at fast_hot, the 1.4 mA tail swung the tank past the rule by 75 mV at fast_hot and 7.5 GHz (and by 54 mV at tt). Ten tail units gave -28 mV, and eight units (about 0.9 mA) give +62 mV at fast_hot and +113 mV at slow_cold. The output at 28 GHz at slow_cold fell from +1.6 to -2.3 dBm, and the 14 GHz tone rises with the smaller swing.

Saturation rule against output power with DC-coupled bases
   With each base tied to the opposite collector, a pair device's Vce at the bottom of its swing is its Vbe less twice the single-ended amplitude, so the rule capped the swing near 0.23 V at fast_hot and the tail at 0.9 mA, which left -2.3 dBm at 28 GHz at slow_cold. The bases are now coupled through 10 um MIMs and biased about 0.2 V under vcc from a divider on vcc through 4 kohm, so that margin grows by the bias offset. The tail went back up to 12 units (about 1.3 mA).

Doubler quad past the rule after the larger swing
   With the larger tank swing the doubler's quad, whose bases sat about 50 mV under vcc, kept only 40 mV beyond the rule at fast_hot and 7.5 GHz. Its bias resistor went from 1.3 to 3 um, which lowers the quad's bases to about 0.1 V under vcc and gives 92 mV there (netlist of the extracted core with the resistor changed, before the redraw).

Tuning range moved down by the larger pair
   Eight pair devices, the coupling MIMs and their wiring moved the range down by about 3.5%, so code 0 ran at 29.30 GHz at slow_cold. The fixed MIM halves went from 5.22 um square to 4.12 um by 5.22 um. They keep their height, because at 4.5 um square the TopMetal1 tabs of the two halves came closer than 1.64 um across the axis.

14 GHz tone from the base tracks' neighbours
   In the first drawing of the eight-device pair, emit ran beside base_n only, which gave base_n 2.8 fF more to emit than base_p, and the typical circuit gave 25.8 dBc for the 14 GHz tone. With emit moved between the base tracks, the bias track lay beside base_n only (4.8 fF more than base_p) and gave 25.1 dBc. The same circuit added to the older extracted netlist had given 33.8 dBc. Each base track now has a bias track beside it, and ground tracks lie on both sides of the lower tank tracks, so every coupling of the pair's nets matches within 0.05 fF, and the typical circuit gives 30.9 dBc. Each figure is from ``signoff sim signoff/quadrupler.toml spurs --corner tt --samples 0`` on the extracted core of that drawing.

Doubler
-------

Injection ratio near 0.19 with the lower pair in triode
   The lower pair was a quarter of the width it needed, so its gate-source voltage sat near 0.83 V with the drain near 0.53 V. The pair was widened and its bias replica was given the same current density, which brought the ratio to 0.29 at 0.3 V at the pins.

Injection ratio at 0.15 V only half of that at 0.3 V
   At 0.15 V peak differential the npn13G2 quad does not switch fully, and fast_hot missed the 0.15 ratio. The quad went to Nx 2 with its bases biased closer to vcc, the degeneration was reduced, and a narrower pair with 0.7 mA sinks was used (0.8 mA since the compact core, see below). The half-drive ratio is now 0.59 to 0.61 of the full-drive one.

Calibration at fast_hot missing the bump's fall at 7.25 GHz
   After the compact redraw, the calibration at fast_hot with plus and minus 9 mV of offset ended unlocked at 7.25 GHz (code 51, after a rise at code 40 and no fall). The comparisons fall on codes 40, 44, 48 and 52, and the lock range ended between 48 and 52. det fell 23.8 mV from 44 to 48 and 25.7 mV from 48 to 52, against the 27.1 mV that the fall threshold (18.1 mV) and 9 mV of offset need (the case's trace in the clean-clone run of commit 244e326). The two falls add up to about the bump four codes inside the edge plus twice the background's fall, so the worst alignment of the comparisons with the edge gives about half of that. The first core passed this case by its alignment alone. The doubler's sinks now carry 0.8 mA a side in place of 0.7 mA (8 units of 8 um in place of 7), which the lower pair's compression passes on to the injected current: the injection ratio at fast_hot rose from 0.264 to 0.289, every case of the specification ends locked at every corner, and the review cases end locked in 35, 35 and 34 of 35 at tt, slow_cold and fast_hot (``signoff sim signoff/quadrupler.toml calibration`` at each corner on commit 565d1da).

Buffer
------

Cascode headroom of 0.014 V at typical
   The cascode collector swung 0.49 V into a load that was too high. A larger series MIM and a 290 pH match coil lowered the load, and the bias mirror was cut from 375 to 300 uA.

Output power under -3 dBm in the whole circuit
   The buffer was first sized for 85 mV of 2f at emit, but the oscillator gives 45 mV at code 0 down to 22 mV at code 63 because the headroom rule holds its swing near 0.2 V. The whole circuit gave -4.7 dBm at 29 GHz at typical. The buffer now runs about 12 mA, and a smaller series MIM (8.5 um, about 110 fF) with a 380 pH match coil presents about 100 ohm at the cascode collector instead of 55 ohm.

Cascode swing capped with its base at vcc
   The Vce floor allowed only about Vbe less 0.25 V of swing, and only 0.5 V at fast_hot. The cascode base now sits on its own node, casb, fed by a pMOS in triode, an rppd and a diode-connected npn13G2, which centres the cascode Vce near 0.95 V. With casb too low, the top of the swing first reached 1.92 V at fast_hot, so the rppd was lengthened to raise casb.

Start-up overshoot at the buffer input
   emit jumps about 0.12 V within 0.6 ns of start-up, and the input MIM passed it to the base, adding 0.15 to 0.2 V to the cascode Vce in the first nanosecond. A 130 ohm base feed and a larger base decoupling MIM bring the overshoot to about 0.08 V.

Buffer current rising at fast_hot
   The stage current spread 17% upward toward fast_hot, which made that corner swing-limited while slow_cold had the least gain. A 75 mV rppd in the reference emitter and a long nMOS mirror hold the stage at 10.9 to 11.7 mA over the corners.

Cascode headroom of 25 mV at fast_hot
   The load of about 100 ohm at the cascode collector let it swing 1.2 V peak to peak, which filled the whole Vce window between the saturation rule and the 1.6 V rating. A larger series MIM (10.5 um) and more stage current bring the swing to about 1.0 V for the same power. Lowering casb alone pushed the cascode Vce to 1.646 V, over the rating.

Stage current following the HBT corner
   The bias reference ran near one ninth of the stage's current density, so the mirror ratio moved with the HBT corner at high current: the stage current rose 38% at the slow-MOS crossing and fell 32% at the fast-MOS one, where the output fell to -4.5 dBm. The reference now runs at the stage's density.

Output power spread over the crossings
   At a fixed current, fast HBTs in the cold give the most gain and slow HBTs in the heat the least, about 7 dB apart between the two MOS crossings. The cascode saturated at ``cross_slow_mos`` (13 mV of margin) and the output missed -3 dBm at ``cross_fast_mos``. An rsil shunt now takes part of the bias mirror's current, and its resistance rises with heat and the slow corner while Vbe falls, so the stage runs about 9 mA in the cold with fast HBTs and 18 mA in the heat with slow ones. A 13 um series MIM trims the remaining swing. Scaling the bias current alone moved the output by under 1 dB, because at 28 GHz the gain is limited by the HBTs' speed.

Output not matched to 50 ohm
   The output network was set for power into 50 ohm and for the cascode's swing, and nothing measured its match until the return-loss bench: 1.85 to 1.90 dB over 28 to 30 GHz at the three corners, with the output at 47.5 + j123 ohm at 28 GHz at tt. The cascode's collector alone is about 0.41 mS with 50 fF (from a small-signal run with an ideal choke in place of the match coil), so a match of the collector alone would have presented several hundred ohms to it, and its 6 to 7 mA of 28 GHz current would have swung it past the saturation rule. An rppd (R5) now lies beside the match coil, which went from 380 to 290 pH, so the collector sees a source of a few tens of ohms above 50 that the series MIM matches. The first cut, with about 160 ohm of rppd and a 123 fF MIM, gave 20 to 41 dB of return loss but cost 2.2 dB of output power, and slow_cold fell to -2.90 dBm at 28 GHz (locked runs of the RF path at 28 and 30 GHz at each corner, outside sign-off).

Buffer gain lost at its input
   Locked runs at tt showed 43 mV of 28 GHz at emit but only 29.5 mV at the stage's base. The stage's input at 28 GHz is about 9.6 - j28.8 ohm with the old 130 ohm base feed, and the 16 um input MIM added -j14.7 ohm, so most of the emit node's drive went into reactance. A larger input MIM (24 um) gained only 0.75 dB, because the emit node's own source impedance then dropped the swing there. A 250 pH coil in series from emit gave 2.6 dB more output at tt (``signoff sim signoff/quadrupler.toml whole`` on commit 938a90f: -0.56 dBm at slow_cold), but see the next note.

Oscillator pulled and weakened by a series-tuned input
   The series coil presented a low resistance to emit at 28 to 30 GHz, which shunted the pair's tail current at twice the oscillation frequency. The free-running frequency fell by 1% at every code (30.35 to 30.05 GHz at code 0 at slow_cold, which needed the tank coil at 441 pH to keep the tuning row), and the free-running tank amplitude at fast_hot fell from 0.671 to 0.584 V at code 0 (the calibration bench's block runs, ``signoff sim signoff/quadrupler.toml calibration`` on commits 76243aa and 938a90f). The smaller amplitude shrank the detector's bump, and the calibration bench's review cases at fast_hot fell from 34 to 28 of 35. A review of the change also found that the series resonance, about 27.5 GHz at tt, fell to 24.75 GHz with slow HBTs at 100 C, where the stage carries 17 mA and its input capacitance grows, so that the output fell to -3.99 dBm at 28 GHz there. The coil now runs from the base to the stage's bias node instead (140 pH, ``base`` to ``bias_hbt``), which also feeds the base its bias in place of the 130 ohm rppd, and the input MIM is 7 um (about 75 fF). Together they step the emit swing up at the base (60 mV from 43 mV at tt) while emit sees about 50 ohm. The tank amplitude at fast_hot code 0 is 0.646 V in the block run of the clean-clone sign-off of commit aa6c88d, the free-running frequency rises by about 0.6% at code 0 and falls by about 0.3% at code 63 (free-running transients of the RF path at fast_hot, outside sign-off), and the tank coil is back at 450 pH. The review cases at fast_hot are 30 of 35 in that run: with the reference stepped three quarters of a code spacing and a whole spacing below the 7.25 GHz code, the bump falls by 26.8 and 24.1 mV at det from code 44 to code 48 (the model's steady-state equations with that run's parameters), against the 27.1 mV that the fall threshold and a 9 mV offset need, and the search ends at code 51, unlocked. The extra gain drove the cascode to 39 mV of headroom at fast_hot with the first cut's 118 ohm shunt, so R5 is now about 90 ohm (8 um by 2.5 um, which carries the 4.9 mA rms of the swing at fast_hot at 0.61 mA/um against the kit's 1.2) with a 10 um series MIM (about 152 fF). The reference HBT of the bias mirror lost its 16-times base resistor with the 130 ohm feed it matched.

Output at the slow and hot crossing
   With slow HBTs and passives at 100 C and 1.43 V (``cross_slow_hot``), the output at 28 GHz is -3.41 dBm (``make crossings`` on commit 80fd521), and the unmatched buffer before this work gave -3.88 dBm there. On the compact core it is -3.36 dBm at 28 GHz and -3.05 dBm at 30 GHz (``make crossings`` on commit 565d1da). The kit's npn13G2 at wcs and 100 C reaches only about 230 GHz of ft at the stage's current, against about 290 GHz at tt, and its input at the base falls to about 117 ohm in parallel with 226 fF, against 222 ohm and 182 fF at slow_cold, so the base network loses its step-up (1.05 times emit at the base against 1.49 at slow_cold). The attempts, each run locked at 28 and 30 GHz at ``cross_slow_hot`` and the sign-off corners:

   #. A 100, 115 and 125 pH base coil gave -4.39, -3.07 and -3.04 dBm, and 115 pH cost 2 dB at slow_cold.
   #. A 130 or 260 ohm rppd in parallel with the coil, to lower its Q, gave -4.44 and -4.04 dBm.
   #. Less stage current in the heat (the pMOS mirror at 50 in place of 60 units, or an rppd in place of the rsil shunt) gave -3.36 and -3.13 dBm, and the rppd shunt with a 110 pH coil and an 8 um input MIM gave -2.95 dBm but cost 3.4 dB at 28 GHz at fast_hot.
   #. A 310 or 330 pH match coil, to favour 28 GHz, moved no corner by more than 0.05 dB.

   The crossing stands on the pending list with its figure.

Detector
--------

Detector gain of 0.83
   The plain mirror sink's current rose with det, so the level shift grew with the swing. Self-cascode sinks brought the gain to 0.88 to 0.89.

det followed vcc and Vbe
   A fixed level-shift current left about 0.35 V of spread in det over the corners. The shift current now comes from a replica follower with its base on vcc through a 120 um rppd, mirrored into the det sink, so the spread fell to about 25 mV.

Replica follower near saturation
   The replica's collector sat one pMOS gate-source voltage under vcc, which left it 55 to 75 mV beyond the saturation rule at the corners. Four times wider mirror devices, near weak inversion at about 20 uA, give it 110 to 170 mV without moving det.

Detector gain of 0.64 to 0.72 with a long-channel sink
   The kit's output conductance is about 3.8% per 0.1 V even at 2 um length, so the det sink's current moved with det. A self-cascoded sink brought the gain back to 0.86 to 0.88.

Replica mirror out of saturation
   A 4 um by 2 um pMOS collector mirror needed 0.84 V across it. A 40 um by 0.5 um device fixed it.

Comparator
----------

Held sample jumped 6 mV after the first strobe
   The StrongARM tail floated between sampling and comparing, so the input gates' charge changed. A reset switch now grounds the tail.

Live side lagging det
   With the live switch always on, part of the kickback returned into det as a DC current and an offset near 2 mV. The live switch is now opened only from the strobe's rise until after the latch reset, through a small NOR and NAND with a delay.

Offset of 4 to 11 mV over mismatch samples
   The input kick passed through small and mismatched cross-switch gates; mismatch on those gates alone gave -10.7 mV. Larger cross-switch gates (4 um and 8 um), the input well on vdd and a larger latch nMOS brought the estimated sigma to 1.7 mV over eight samples.

Strobing while sample is high broke the hold
   The hold did not settle between kicks and was off by -10 mV. The benches strobe only after sample falls, and the calibration logic must do the same.

No decision at the top of det's range at the fast and hot crossing
   With vdd at 1.14 V, fast models at 100 C and det at 0.78 V, the pMOS-input latch does not resolve within a 5 ns strobe, and at 0.65 V it decides with 5.3 mV of systematic offset. det reached 0.62 to 0.76 V there, because it followed vcc and Vbe one to one. The detector now takes its level shift from a replica follower (see Detector), which holds det at 0.37 to 0.39 V with a 0.3 V tank swing at every corner and crossing. The comparator still decides correctly with det 0.53 to 0.56 V, so at least 126 mV of margin remains.

Swap edges move the held sample
   Each swap edge shares the charge of the latch input gates between hold and live, which pulls hold about 7% of the way towards det (3.2 mV after two edges with 25 mV between them). The comparator bench keeps swap low through its ramp. The model holds the pull, and the logic orders its strobes for it (see Model and calibration).

Bench sampled with the hold capacitor empty
   Sampling began from sample low, and the hold capacitor's starting charge pulled det through the 50 ns filter, which had not settled by 100 ns (11 mV of error at fast_hot). sample now starts high in the benches.

Comparator bench too slow for 30 samples
   The first bench ran 1.8 us with a second comparator for the hold droop and took 3.5 minutes a sample. The droop moved to its own bench, and the ramp is fine only within 8 mV of the held level, which gives 54 s a sample.

Comparator bench too slow once det came from the detector
   With the detector in the bench and 74 strobes, a run took 90 to 120 s, and the 30 samples with the planted fault's rerun cost over 100 core-minutes. The ramp now strobes each kind every 20 ns only within about 4 mV of its trip point and every 40 ns further out, sampling lasts 40 ns, and the polarity checks read eight strobes: 32 strobes and 44 to 53 s a run. Looser tolerances were tried and dropped, because at reltol 1e-3 a third of the samples moved by one ramp step, and at 3e-4 one sample stopped on a time step too small.

Comparator ramp too slow for the CPU budget
   The ramp deck took 32 strobes and about 33 s of CPU a run, and with its 30 mismatch samples and the planted fault's rerun of them it cost about a third of the CI's simulation time. Each strobe costs about a second (the latch's regeneration and reset take some 60 time points each at steps of 5 to 10 ps), while the time between strobes costs little. The deck now finds each trip point by a successive-approximation search: after each strobe the bench moves the detector's bases down after a 1 and up after a 0, by 8, 4, 2, 1 and 0.5 mV, and the trip point lies between the highest det that decided 0 and the lowest that decided 1, both read at the strobes. det falls more slowly than it rises through the detector's filter, so the strobes are 130 ns apart and each search's first strobe waits 200 ns. Six strobes a kind take 16 s a run. Over the same 30 mismatch samples the offsets moved by 0.22 mV rms and at most 0.59 mV (where the ramp's outer strobes stood 2 mV apart), and the sigma went from 2.73 to 2.64 mV (``signoff sim signoff/quadrupler.toml comparator --samples 30`` at tt). The decisions either side of the held sample under both swap values moved to their own deck, ``comparator_polarity``, which runs at the three corners its row names.

Background fall read as a fall at small offsets
   The first calibration bench with block-run parameters ended on code 0, unlocked, at every corner and reference whenever the offset was under about 6 mV, while the six cases at plus and minus 9 mV ended locked. The free-running amplitude falls with the code (0.611 V at code 0, 0.579 V at code 4, 0.552 V at code 8 at tt, from transients of the RF path), because the bank's switches load the tank more as they close, and at det that is 12.5 to 13.0 mV over the first four codes, about three times what the plan assumed. With the comparator's symmetric threshold of 6.7 to 7.5 mV and a small offset, the first comparison read a fall with no rise before it. The background only ever falls, so the comparator's two shift steps were made unequal: C12 (2 by 5.5 um) lowers the held sample by T_fall, 16.3 to 18.1 mV, when sample falls, and C13 (2 by 6.5 um) raises it by T_fall + T_rise at shift high, so the rise threshold is 3.3 to 4.4 mV. On the model, a fall threshold of 2.5 T with a rise threshold of 0.5 T had first ended all 38 cases locked at every corner. The comparator bench now finds the offset as half the difference of two trip points at shift low under both values of swap, which share T_fall, and each threshold apart from it.

Decisions out of order within a search
   With the larger shift capacitors, 17 of 30 mismatch samples gave a trip point at which a 1 lay under a 0 within one search, by up to 1.2 mV: the strobes pull the held sample by up to about 1 mV over six decisions. Each trip point now lies between the latest det that decided 0 and the latest that decided 1, which gave a value in all 30 samples with an offset sigma of 2.41 mV on the first capacitor sizes.

Offset over 3 mV at fast_hot's lowest det
   The offset row ran at tt on samples 1 to 30. At fast_hot with det at 0.28 V the sigma was 4.18 mV over 89 of samples 1 to 90 (one found no trip point), and 2.91 mV over 1 to 30 against 4.40 and 4.39 mV over 31 to 60 and 61 to 90. The tail switch, in triode, passed about 125 uA in a strobe's first 3 ns there, so the pair ran at a large overdrive and the integration's gain was near 1: a 5 mV shift of one latch nMOS gate moved the offset by 5.5 mV. A 0.3 um long tail gives 3.1 mV for the same shift and 2.60 mV over 90 samples. A 0.5 um tail missed a decision in the 5 ns strobes at slow_cold, and a 1 um tail at every corner; larger latch devices either slowed slow_cold the same way or, with a wider tail, gave 3.66 mV, twice what gate shifts of the nominal circuit predicted. The row now runs at fast_hot over 60 samples, and ``make comparator-offset`` runs every corner at its lowest and highest det over 90.

Sequence runs stopped on a time step too small
   At fast_hot with det at 0.28 V, two of 90 runs of ``comparator_sequence`` stopped on a time step too small in the detector's HBT during a strobe. The deck now sets rshunt=1e12, which let both finish on a trial design, but three of the 540 runs of ``make comparator-offset`` still stop there or at the decision node. With abstol at 10 pA and vntol at 10 uV each of the three finished in a trial run; the deck does not use those tolerances yet, and the item stands on the pending list.

Layout
------

Extraction too heavy to simulate
   Every MOS finger and every bank unit came out of the extraction as a device of its own: 251 PSP transistors and 134 rppd against about 30 transistors with ``m`` in the schematic. A 2 ns transient of the whole circuit took 133 s against 28.6 s on the schematic, which CI could not afford. The bank units now share their switch nodes within a group, with one switch, one inverter and one bias resistor pair a group, and DC devices are drawn with few long fingers.

Generator gate bars too close to the strips
   With joined gates, the generator's Metal2 gate bar sat 0.105 um from the strips of the 0.5 um wide nMOS. Those inverters are drawn without generator vias and their gates are joined on Metal1.

One-sided gate contacts
   Turning off one gate contact of a generated MOS gave pSD.i and pSD.j errors. Both contacts are kept, and the unused pad gets a Metal2 stub for minimum area.

code5 shorted to vss
   The bank's ground column on Metal1 overlapped the contacts of the last switch. The column now starts at the guard ring.

Bank units sharing nodes only in the schematic
   With ``m``, the schematic's copies shared the switch nodes, while the first layout gave every unit its own, so LVS could not match. The layout and the schematic now agree on one node pair a group.

emit loaded by a spread-out tail
   Twelve tail units spread over 54 um put 42 fF on emit. Two mirrored multi-finger devices brought it to 23 fF.

Tank capacitance of the first bank floorplan
   A 6 um row pitch put 40 fF on each tank net. Turning the switch across the axis allowed a 3.4 um pitch and 27 fF. A TopMetal2 rail with TopVia2 onto each MIM gave 34 fF and was dropped.

Steps of twice an LSB at the group boundaries
   Once the groups shared their switch nodes, every group's nodes carried about 4 fF that does not scale with the group: about 2 fF of the rppd's own end capacitance and the wiring that every group needs. In the off state a small group then loses more of its swing than a large one, and the steps at codes 15 and 31 reached 186 and 191 MHz. Placing each group in its own run of rows made the bus wiring proportional but left the fixed part. The small groups' unit MIMs are now wider (2.37, 2.10, 2.03, 2.00 and 1.92 um against 1.9 um), which brought the largest step to 97 MHz at tt. Scaling the area by the measured ratio over-corrected, because a larger MIM also loses less to the fixed load, and one refit from the measured response was needed. The MIMs grow in width only, because sides over 1.96 um break the Metal5 wide-metal spacing (M5.e) at the 3.4 um row pitch.

Start-up read from the supply ramp
   The start-up figure took the first time the tank swing crossed 90% of its final value. The drawn core's asymmetry throws the tank to 0.67 V during the supply ramp, after which the swing falls to 0.29 V and grows again to its final 0.42 V, so the first crossing gave 1.04 ns for a start-up near 8 ns. The benches now take the end of the last 0.25 ns window whose peak stays under 90% of the final swing.

Tank rails as a second inductor
   The first drawn core ran tank_p and tank_n about 290 um from the coil's ports, past a bank column of 63 rows, to the doubler. Magic extracts no inductance, so every extracted bench treated the rails as shorts. By the layout script's estimate (0.4 pH/um times ln(d/GMD), GMD about 0.2235 (w + t)) they held 10.1, 142.6 and 131.6 pH of loop inductance from the coil to the pair, on to the bank's capacitance centroid and on to the doubler. The split bench, with these segments between the blocks of the schematic core, found the pair oscillating in a rail mode at 90 to 101 GHz: at code 63 no carrier reached the output at any corner (-63 to -144 dBm), and at code 0 the mode's products stood 12 to 13 dB under the carrier (``signoff sim signoff/quadrupler.toml split`` at tt, slow_cold and fast_hot, on the circuit of commit 5256374). A first redraw with two MIM columns a side and the tail still between pair and bank halved the rails to 41.2 pH a side from pair to bank. It passed at tt and slow_cold, but at fast_hot the tank at code 63 carried a 125 GHz mode 1.7 dB above the wanted oscillation, a tone 16 dB under the carrier at the output. A sweep of each segment showed that only the pair-to-bank segment matters: the mode is the pair's own capacitance against that segment, with the bank as a short, and its frequency goes as 1/sqrt(L + 2.6 pH). A small-signal check of the pair's impedance at fast_hot found the mode unstable on its own down to about 21 pH a side, while the bench passed from 38 pH down because the wanted oscillation starts first and then holds the parasitic down. The core is now drawn with the bank in four MIM columns a side and 20 rows under one TopMetal1 plate a side, right behind the pair, the tail east of the bank out of the rails' way, the bank's bias resistors upright beside it and the bit inverters beyond them. The segments are 10.1, 41.8 and 46.9 pH, 20.9 pH a side from pair to bank, and the split bench reads its floor of 58.4 dB at every corner. A 26 ohm resistor in each pair base also killed the mode at the longer rails, for 5% of the pair's conductance and 0.5% of frequency, and was not needed.

Rails lumped as their plain sum
   The extracted benches carry the rails as a series inductance between the coil and the core. With the two-column core, the segments' plain sum (79.4 pH a side) made the schematic core run 8 to 10% below the split bench at tt (38.63 and 28.23 GHz at codes 0 and 63 against 42.94 and 31.04 GHz), because the sum also puts the doubler's segment, which carries only the doubler's collector capacitance, in series with the whole bank. The extracted benches would then have read the tuning range far lower than the silicon would run. ``tank_coil`` now carries 20 pH a side, fitted so that the schematic core with it runs at the split bench's frequency at code 0 and 0.6% above it at code 63, which errs to the safe side for ``tuning_bottom`` (figures in ``spice/coils.spice``). The spiral is 418 pH, so that spiral and rails set the tuning range.

Group weights after the redraw
   Each group's Metal4 bus spans whole rows under the rail's plate, and its coupling to the rail switches with the group. That coupling grows with the rows, not the units, so group 0 (one unit in its row) and group 1 (two) switched more per unit than group 5, and the step from code 0 reached 126 MHz at slow_cold. The small-signal tuning curve gives each boundary's step directly (code 0 to 1 is group 0, code 3 to 4 is group 2 against groups 0 and 1, and so on), and the unit widths were set from those steps: 2.13, 2.00, 1.95, 1.90, 1.85 and 1.84 um for groups 0 to 5. A least-squares fit of the groups' weights to 1/f^2 over all codes misled one round, since it moved groups 0 and 1 down far enough to lift the step at code 7 to 138 MHz. The largest step is now 121.3 MHz at slow_cold and 114.5 MHz at fast_hot (``signoff sim signoff/quadrupler.toml tuning``), against 110.4 MHz on the first core, because the shorter rails carry less fixed capacitance and the unit capacitance is a larger share of the tank.

Mismatch
--------

14 GHz tone at 23 dBc in the worst sample
   The kit's npn13G2 model draws its area mismatch once an instance, 10% sigma whatever Nx, and the pair's draw set the tone: with the pair's mismatch switched off, the worst of eight samples went from 23.1 to 36.8 dBc at typical, while switching off the doubler's or every other block's mismatch changed it by under 1 dB. Each pair device is now two instances on a common centroid, which put the eight schematic samples at 24.3 to 40.4 dBc.

14 GHz tone at 18.4 dBc in one sample of the extracted core
   On the drawn core with two pair instances a side, the eight samples gave 18.4 to 37.8 dBc, so the row misses in sample 7. With the mismatch of everything but the pair switched off, sample 7 still gave 21.6 dBc, and with only the doubler's or only the other devices' mismatch it gave 31 dBc, the tone of the typical circuit. The pair stays the cause, and its random tone adds to a systematic one of about 31 dBc from the doubler's common-mode current at twice the reference. With four instances a side, added to the extracted netlist without redrawing, samples 4 and 7 gave 33.6 and 31.9 dBc, locked at 7.0 GHz on code 34, since the added devices move the tuning curve. With the tail lowered to 0.9 mA for the saturation rule, the carrier fell and the worst sample went to 16.8 dBc (sample 7, and 19.4 dBc in sample 4). The pair is now drawn with four instances a side, with MIM-coupled bases and a 1.3 mA tail, and the eight samples give 30.1 to 35.0 dBc (30.9 dBc at typical), from ``signoff sim signoff/quadrupler.toml spurs -j 4`` on the extracted core of commit ba5429d.

Benches
-------

Device list garbled by a warning
   ngspice writes its warnings to stderr, and with both streams joined a warning landed in the middle of a line of the expanded listing, which then named nodes such as ``xdwarning:``. The runs now keep stderr apart, and the listing reader refuses a line whose nodes are not plain names.

Listing run reported as a failure
   A deck that only lists the circuit runs no analysis, so ngspice exits with 1 and prints ``incomplete or empty netlist``. Such a run is accepted only when it was asked for without an analysis and ngspice says that none was run.

Measures with a window read as missing
   ``meas`` prints ``from=`` and ``to=`` after the value, and the reader took only bare ``name = value`` lines. It now accepts those two trailers and nothing else.

Sign-off over CPU budget
   The first sign-off took 157 core-minutes on the schematic, over the 120 that leave room for the model and the flow. Transients moved from a 0.5 ps to a 1 ps step and locked runs from 30 to 20 ns. In one comparison at typical (7.25 GHz, code 27) the output power moved by 0.19 dB and the 14 GHz tone by 0.8 dB, and the lock's frequency error stayed under 0.2 MHz. The tuning sweep takes 61 points in place of 301, which moves a tank peak by under 0.5 MHz. A second round, measured on the circuit of commit 49b0012: every operating point of the tuning sweep failed its plain Newton start and spent 100 iterations before gmin stepping, so the sweep now starts with gmin stepping (``.option noopiter``), with the same 64 peaks. Free-running runs settle within 2 ns, so they last 6 ns and are read over 3 ns, and a run whose halves differ by more than 200 ppm runs again for 12 ns. The first code guess scales the small-signal peaks by 1.02, the usual ratio of transient to small-signal frequency, so the second free-running run is seldom needed. The spur bench's locked run lasts 10 ns and reads its tones over the last 5 ns, and the comparator deck runs at reltol 2e-4 (3e-4 stopped one mismatch sample on a time step too small). Every row's figure moved by at most 0.05 dB, 0.1% or 0 mV at tt and slow_cold. At 1.5 and 2 ps steps the typical output power fell by 0.18 and 0.52 dB and the 14 GHz tone by 1.2 and 2.3 dB against 1 ps, so the 1 ps figures lean to the safe side. The rebuilt pair made the RF runs about 17% slower (spurs at tt took 178 s of CPU against 152 s), and the whole CI run took 155 core-minutes. With the step held at 1 ps, reltol 5e-4 in place of 1e-4 in the RF runs and the start-up decks cut spurs at tt to 138 s, whole at slow_cold from 591 to 550 s and startup at slow_cold from 193 to 182 s, with the same figures to four digits (14 GHz tone 30.941 against 30.947 dBc). At reltol 1e-3 spurs took as long as at 5e-4. The KLU solver (``.option klu``) made the same spur run slower, 173 s against 138 s, with the same figures.

Tuning sweep spending its time on operating points
   Every code's operating point in the tuning sweep started from scratch and needed dynamic gmin stepping, about 400 Newton iterations each. The sweep now finds code 0's operating point once and starts every code from its node voltages, which cut the sweep's CPU at fast_hot from 21.5 to 6.6 s with the same 64 peaks within 1 ppb (``signoff sim signoff/quadrupler.toml tuning`` at tt, slow_cold and fast_hot before and after, every printed figure the same).

Idle comparator halving every RF run
   The clean-clone runs of commits 05991da and 6890cac took 131 and 150 core-minutes. Alone at tt, a 3 ns locked run of the whole circuit took 29.8 s of CPU, and 13.9 s with the comparator taken out: its 84 MOS are PSP models, evaluated at every Newton iteration although its controls stay low. The benches whose rows are the RF path's (``tuning``, ``lock_window``, ``spurs``, ``startup``, and the tuning curve and free-running run of ``whole``) now simulate ``spice/rf_path.spice``, the whole circuit but the comparator, with det loaded by the comparator's idle input (10 fF, and 1.09 pF behind 880 ohm, from a small-signal run of the comparator at tt). The locked runs of ``whole`` keep the comparator. At tt on the extracted core the figures stayed as they were to the printed digits: 14 GHz tone 30.940 dBc, 7 GHz tone 76.47 dBc, both lock-window edges locked, f_top 31.305 GHz, f_bottom 26.449 GHz, start-up 8.25 ns, and every figure of ``whole`` the same.

Model and calibration
---------------------

Coil Q alone predicting 85% of the lock range
   The plan expected the coil's Q of 10 to predict under half of the transistor lock range, from a comparison of a range at the tank with a window at the output. The block runs drive the tank at its free-running swing with the pair off and measure the coil and every other load at that point: the loaded Q is 8.2 to 8.7, and Adler's half-range from it and the injected current over the tank's current (0.25 to 0.30) gives 231.8 MHz at tt against 239.5 MHz from eight 30 ns transistor probes (3.2%). The coil's Q alone gives 195.9 MHz, 85% of the transistor range.

Detector fault that the row could not see
   Mirroring the detector's emitter sink at ten times its ratio gave about 110 uA in place of 9.4 uA, and the followers still peak-detected: the gain fell only from 0.421 to 0.408 per volt of differential amplitude. The planted fault inverts the ratio instead, so about 1.1 mA leaves the common emitter, the followers stop peak-detecting, and the gain falls to about 0.25, under the detector_gain row's 0.37. The gain is per volt of differential peak amplitude, so 0.42 here is the 0.84 that a single-ended swing sees.

Unknown outputs counted where there were none
   Icarus Verilog 13 returned 1 from ``$isunknown`` on a concatenation of known signals in some runs, so a check built on it counted unknown outputs that were not there. The testbenches test each output bit on its own, as neither 0 nor 1 by ``!==``, and use ``$isunknown`` nowhere.

Swap edges pulling the held sample
   Each swap edge moves the hold node a share of the way to det, 0.110 for a rising edge and 0.036 for a falling one at tt (0.077 and 0.034 at slow_cold, 0.152 and 0.045 at fast_hot), from the block run ``swap_edges`` of ``signoff sim signoff/quadrupler.toml calibration`` at each corner. With swap low, high, low and high in each comparison, a fall's strobes saw the held sample 2.1 to 3.9 mV lower, and with the pull in the model the calibration at tt ended unlocked at 7.0 GHz with +9 mV of offset, while only 25 of 35 review cases ended locked at fast_hot. The logic now keeps swap high between comparisons and strobes with swap high, low, low and high, so each comparison has two swap edges, a fall at shift high and a rise at shift low, and a fall's strobes see 0.5 to 0.9 mV (hand runs of the detector and comparator). Every calibration case then ends on the code it ended on before but four review cases, which move by two codes and stay locked.

Search ended on a fall of the free-running amplitude
   The drift bench's first run at tt calibrated the model at 100 C with the supplies at 1.43 and 1.14 V, where the free-running amplitude at the top codes is largest and the fall threshold smallest: det fell by 16.9 mV from code 0 to code 4 against a fall threshold of 16.2 mV. With no offset, the first comparison then read a fall, and the search ended on code 0, unlocked, at 7.075, 7.425 and 7.475 GHz (ten such cases at fast_hot's process). With an offset the effective threshold is larger, so the specification's cases never showed it. A fall before any rise no longer ends the search: the first one is kept, and it sets the end code only if no rise follows by code 63, as for a bump above code 0. The logic bench's case ``early_fall_above_bump`` raises codes 0 to 3 so that det falls by about 22 mV at (0, 4), and ends on code 0 with the former rule.

Search that missed the bump's fall
   With that fixed, the drift bench at tt ended one case at code 49, unlocked: 7.025 GHz with +9 mV of offset at 100 C and the lowest supplies. The rise came at code 36, and the bump's fall, at its smallest where the lock edge lies between two compared codes, stayed under the fall threshold and the offset. The search went on to code 63 and ended halfway between 36 and 63. The same case had ended on code 40 in the bench's first run, whose tank lay 0.5 MHz away, so it sat on the edge of the threshold. A search that reaches code 63 after a rise now ends two codes past the latest rise, where a fall at the next pair would have put it. The logic bench's case ``fall_missed`` sets a 60 mV fall threshold, so no fall is ever seen, and ends on code 43 with the former rule and on 26 with the new one.

Tuning curve at 100 C ten times slower
   Each code's operating point in the small-signal tuning sweep starts from code 0's node voltages, which at -20 and 27 C converge at once. At 100 C every code needed dynamic gmin stepping, because the Verilog-A devices' internal nodes cannot be preset, and the sweep took 52 s in place of 5 s. The drift bench's warmer states take the shape of their curve from the cold state at the same supply, scaled by their own transients. Against each hot state's own sweep, in the drift bench's first run at tt with transients at codes 0, the middle and 63, no code moved by more than 54 ppm (1.5 MHz at the output). The cold curve itself needs more: a review found it 15 to 17 MHz high at codes 43 to 45 at -20 C through those three codes, so every state now takes two more transients, halfway from the middle code to each end.

Calibration ends chosen on the mean tank
   The drift bench first calibrated every case at the two states whose tank, averaged over the codes, ran highest and lowest. With states at 50 C added, that choice at fast_hot's process fell on 50 C with the supplies high and -20 C with them low, leaving out 100 C with the supplies low, where the search is hardest and where two review cases had ended unlocked. The temperature moves the tank by different amounts, and at that process in opposite directions, at different codes (-20 C runs 92 MHz under 50 C at code 20 and 46 MHz over it at code 60). Each case is now calibrated at the two states where the tank at its expected code runs highest and lowest, so a corner calibrates at two to six states.

