Design review
=============

The plan was reviewed by reading, before any circuit existed, in two rounds, and the first circuit was read in a third. The reviewers had the specification and the plan, worked concrete cases by hand, and reported only faults that they could show with a failing case. The table keeps each finding, its severity, the fix taken into the plan or the design, and the test or run that covers it. A covering item named as *pending* is a part that is not built yet and stands in ``signoff/pending``. A bench or row named as covering a case ran in the clean-clone sign-off of commit 565d1da (``bash .ci/run``, both configurations SIGNOFF PASS), unless the row names another run.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The bank (231 to 309 fF) misses 14.0 GHz at fast_hot code 63 and 15.0 GHz at slow_cold code 0.
     - serious
     - The tank spans 13.3 to 15.75 GHz at typical (227 to 318 fF with every load).
     - ``tuning`` at every corner, rows ``tuning_top`` (at least 30.0 GHz) and ``tuning_bottom`` (at most 28.0 GHz).
   * - Calibration ends unlocked when the amplitude bump sits at an end of the code range.
     - serious
     - End rules for a first fall without a rise and for a search that reaches code 63.
     - Logic bench cases ``bump_above_code_0``, ``bump_from_code_0`` and ``bump_at_code_63``; the calibration bench's cases from 7.40 to 7.50 GHz at every corner.
   * - A positive comparator offset carries the climb past the far edge of the bump.
     - serious
     - Two strobes per step with the inputs exchanged; a rise or fall counts only when both agree.
     - Logic bench cases at plus and minus 9 mV, and ``last_code_at_lock_edge`` with +9 mV; row ``calibration`` (six cases) at every corner on the model.
   * - The pair saturates at 3 mA and the detector bump vanishes.
     - serious
     - Tail near 1.8 mA for about 0.2 V swing; headroom rule relative to each device's own Vbe.
     - ``whole`` prints ``headroom_min_v`` at every corner.
   * - The buffer's common-emitter stage saturates at slow_cold.
     - serious
     - Devices of at least Nx 12, folded cascode if needed.
     - ``whole`` at slow_cold: ``pout_28_dbm``, ``pout_30_dbm`` and ``headroom_min_v``.
   * - det rises above the comparator supply at vcc 1.58 V with vdd 1.14 V, and the hold switch leaks.
     - serious
     - The detector shifts det to 0.8 V or less at every corner and crossing.
     - ``comparator`` hold-droop case at the highest det level with vdd at 1.14 V; the crossing run of the detector bench.
   * - A bench that sets 0.3 V as source EMF leaves half the injection at the pins.
     - serious
     - A 0.6 V EMF from 100 ohm differential, so 0.3 V peak differential stands at the pins.
     - ``whole`` and ``lock_window`` print ``ref_pin_v``.
   * - The comparator pair was sized with the per-device Pelgrom coefficient.
     - serious
     - Input devices of at least 7.6 um2 each, latch at most 1.3 mV referred to the input.
     - Row ``comparator_offset`` over 30 samples, and the planted fault with the pair at minimum size.
   * - CI would take 22 to 39 minutes on eight cores before the flow and the drawn core.
     - serious
     - Code searches by small-signal resonance with one confirming transient, parallel runs, full sweeps as make targets.
     - The README's table of measured bench times.
   * - Beat ripple at det near the lock edge after a 20 ns filter.
     - minor
     - The filter is about 50 ns and the model carries the beat.
     - The model carries the beat through Adler's equation and the detector's filter; row ``calibration`` at every corner.
   * - The quoted junction capacitances were those of Nx 4.
     - minor
     - Budgets use the kit's values per emitter.
     - None needed; the schematics simulate the kit's models.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At typical, 7.25 GHz and a 0.3 mV offset, the 0.9 mV background fall from code 0 to code 1 reads as a clear fall, and the search ends on code 0 unlocked.
     - serious
     - Every comparison gets a fixed minimum threshold above the background slope, beat ripple and hold error.
     - Built as four strobes a comparison against held plus a rise threshold and held minus a fall threshold. The calibration bench's review cases at 0, plus and minus 1 and 3 mV at every corner end locked. With block-run parameters the background fall proved 12.5 to 13.0 mV over four codes, so the two thresholds were made unequal (see the third round).
   * - At slow_cold and 7.45 GHz, code 0 is already locked, the first clear fall comes at code 7 or 8, and the search ends with no_peak.
     - serious
     - The first clear fall without an earlier rise, at any code, ends at the midpoint of code 0 and the code before the fall.
     - The calibration bench's cases at 7.40 to 7.50 GHz in 20 MHz steps with plus and minus 9 mV, at every corner, end locked; logic bench cases ``bump_above_code_0`` and ``bump_from_code_0``.
   * - The meaning of ``decision`` under ``swap`` was undefined, so the logic could reject real rises.
     - serious
     - ``decision`` is 1 when det exceeds the held sample for both values of swap; the comparator exchanges its latch outputs under the same swap.
     - Row ``comparator_polarity``: decisions at plus and minus 20 mV with swap low and high.
   * - The extracted-core rows (lock window, spurs) can pass on the schematic core.
     - serious
     - ``core`` is a cell of every command bench, with its layout key, and ``quadrupler.spice`` no longer includes the core's schematic. ``lock_window`` and ``spurs`` read the core's definition in their netlist, print where it came from and stop unless it is Magic's extraction.
     - ``lock_window`` and ``spurs`` in the sign-off run print the source line; the measurement's tests refuse a schematic core.
   * - Between adjacent codes the detector step can fall under the offset, slope and hold error, so no rise is recorded.
     - serious
     - Compare codes about four apart and budget that difference.
     - The logic compares (0, 4) to (56, 60) and then (59, 63), with sums and midpoints in 7 bits. The calibration bench steps the reference across one code spacing at the 7.25 GHz code in five steps with plus and minus 9 mV, at every corner, and every case ends locked; logic bench case ``bump_at_code_63``.

Third round
-----------

The first circuit was read as a whole: its netlists, its benches, one locked waveform and its spectrum, and a clean-clone sign-off run. The plan's calibration, CPU budget, drawn core and planted fault sections were then changed and read again.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ff, vcc 1.58 V, vdd 1.14 V and 100 C, det reaches 0.76 V, where the pMOS-input latch gives no decision.
     - serious
     - The detector's level shift follows a replica follower, so det stays at 0.37 to 0.39 V with a 0.3 V tank swing at every corner and crossing, at least 126 mV under the top of the comparator's range.
     - Row ``comparator_range`` (decisions 20 mV either side of the highest det with vdd 1.14 V) at every corner; the crossing runs.
   * - A fixed threshold at the latch cancels against the offset: T = 6 mV and Vos = -9 mV leave a 3 mV dead zone, and the first comparison ends on code 0 unlocked.
     - serious
     - The comparator's ``shift`` input moves the held sample by plus or minus T (switched MIMs on the hold node), so four strobes a comparison see a dead zone of T plus the offset's magnitude.
     - Rows ``comparator_threshold_fall`` (15 to 25 mV) and ``comparator_threshold_rise`` (2 to 6 mV) at every corner; logic bench case ``offset_minus_threshold``; the calibration bench's cases at minus each threshold, of which those at minus the fall threshold (about 17 mV, six times the specification's sigma) can end unlocked and are listed as misses.
   * - The comparator bench drives det from 1 kohm, so kickback and hold error settle unlike the circuit.
     - serious
     - The comparator, range and hold benches drive det from the detector itself and read every level from det.
     - Row ``comparator_offset`` over 30 samples.
   * - The buffer's cascode keeps 25 mV of margin against the saturation rule at fast_hot.
     - serious
     - A larger series MIM lowers the cascode's swing, and an rsil shunt on the bias mirror lowers the stage current where the HBTs have the most gain. Every buffer HBT keeps at least 77 mV at every corner and crossing. The oscillator pair's bases are MIM-coupled and biased about 0.2 V under vcc, and the doubler's quad bases about 0.1 V under it, so every HBT keeps at least 101 mV at the five crossings with the extracted core.
     - Row ``hbt_headroom`` (at least 0) at every corner; the crossing runs.
   * - The whole-circuit benches would simulate the schematic core with no message once the core is drawn.
     - serious
     - As in the second round's case: ``core`` in every command bench, checked source in ``lock_window`` and ``spurs``.
     - The source line in the sign-off log of both benches.
   * - The CPU budget does not close once the drawn core, the model and the flow are added.
     - serious
     - 1 ps steps, 14 ns locked runs (10 ns for the spur tones), 6 ns free-running runs, a 61-point tuning sweep started with gmin stepping, an extraction with about the schematic's device count, reltol 5e-4 in the RF runs and 2e-4 in the comparator deck. Clean-clone runs took 131 core-minutes (commit 05991da) and 150 core-minutes when the machine ran slower (commit 6890cac, same benches). The benches of the RF path then left out the idle comparator, whose 84 MOS had doubled the time of every RF run, and the comparator bench found its trip points by a successive-approximation search of six strobes in place of a ramp of 32: the clean-clone run of commit 2bb6c4b took 82 core-minutes and 13 minutes on eight cores, under the 120 that leave room for the model and the flow.
     - The README's run-time table, from ``time bash .ci/run`` on a clean clone.
   * - The planted detector fault would not fail the calibration row.
     - serious
     - The model's bench prints the detector gain from its block run and a project row holds it at typical. Mirroring the sink at ten times its ratio left the gain at 0.408 against 0.421, so the planted fault inverts the ratio and gives about 0.25.
     - Row ``detector_gain`` (at least 0.37 per volt of differential amplitude) at tt, and the planted fault ``detector_sink``.
   * - The 14 GHz tone reaches 23.1 dBc in the worst of eight samples against 20 dBc, before layout.
     - serious
     - Each pair device is four instances on a common centroid, with MIM-coupled bases so that the tail can give the larger swing, and the core is drawn mirror-symmetric with matched neighbours for the pair's tracks. Two instances a side had given 16.8 dBc in the worst of eight samples on the extracted core; four give 29.4 dBc (commit 2bb6c4b; 30.1 dBc before the RF-path benches left out the comparator, whose devices also drew from the mismatch samples).
     - Rows ``spur_second_mismatch`` and ``spur_second_typ`` on the extracted core.
   * - With the bank groups on shared switch nodes, a fixed 4 fF a group makes the steps at codes 15 and 31 about 190 MHz against the 125 MHz row.
     - serious (found in the drawn core)
     - Each group in its own run of rows, and the small groups' unit MIMs widened against the fixed load.
     - Row ``step`` at every corner on the extracted core.
   * - The extraction of the first drawn core held 251 MOS and 134 rppd, and simulated 4.7 times slower than the schematic.
     - serious (found in the drawn core)
     - One switch, inverter and bias resistor pair a bank group, and DC devices in few long fingers: 51 MOS and 20 rppd, faster than the schematic.
     - The README's run-time table.
   * - The free-running amplitude falls 12.5 to 13.0 mV at det over the first four codes, so with a symmetric threshold of about 7 mV a part with an offset under about 6 mV ends calibration on code 0, unlocked.
     - serious (found by the calibration bench)
     - Unequal shift steps in the comparator: a fall threshold of 16.3 to 18.1 mV and a rise threshold of 3.3 to 4.4 mV, since the background only falls.
     - The calibration bench's review cases at 0, plus and minus 1 and 3 mV at every corner; rows ``comparator_threshold_fall`` and ``comparator_threshold_rise``.
   * - Stepping by four from 60 wraps code[5:0] to 0, and a 6-bit midpoint wraps (37 + 42 gives 15).
     - minor
     - The last comparison is (59, 63), and sums and midpoints are taken in 7 bits.
     - Logic bench case ``bump_at_code_63``; the logic's 7-bit sums in ``rtl/cal_logic.sv``.
   * - The output network sets power into 50 ohm but not the match: the output's return loss over 28 to 30 GHz is about 1.9 dB at every corner.
     - serious (found by the return-loss bench)
     - An rppd shunt at the cascode's collector, a 290 pH match coil and a 10 um series MIM, with the gain that this costs won back at the stage's input (fourth round).
     - Row ``output_return_loss`` (at least 10 dB over 28 to 30 GHz) at every corner, printed by ``whole`` beside ``pout_28_dbm``, ``pout_30_dbm`` and ``headroom_min_v``.
   * - The unused ``vcc`` port of ``vco_core`` would stand unmatched in LVS.
     - minor
     - The port was removed at first. The pair's bases are now MIM-coupled and biased from a divider on vcc, so ``vco_core`` has a used ``vcc`` port again. The collectors still take vcc through the tank coil's centre tap outside the cell.
     - LVS of ``core`` in ``signoff/core.toml``.

Fourth round
------------

The plan's second stage was read by one reviewer who had no part in it, working cases by hand. All its findings are below: the tank rails, the output match, mission mode, the CPU budget and the drawn detector and comparator. Those on the drawn blocks are covered by parts that are not built yet, and those on mission mode by the drift bench. The matched output stage was then read by another reviewer who had no part in the change, who ran ngspice decks of its own: the output stage alone as a two-port over 1 to 100 GHz at the three corners and four crossings, its return loss over 135 combinations of process, passives, temperature and supply, and the whole circuit locked at corners outside the project's crossings. Where the fix changed the circuit, the row or run in the last column ran on the changed circuit.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The cascode's collector alone is about 0.5 mS with 49 fF. Tuning out the output's reactance alone (a 33 fF series MIM) gives 10.9 dB of return loss but presents about 270 ohm to the collector, whose 5.8 to 7.3 mA would then swing 1.6 to 2.0 V peak against a window of about 1.2 V peak to peak, so the output would clip to -7 to -5 dBm.
     - serious
     - A shunt rppd of about 90 ohm beside the match coil, so the collector sees a source of about 75 ohm, and more gain at the stage's input to make up for the power that the shunt takes.
     - Rows ``output_return_loss``, ``pout_28``, ``pout_30`` and ``hbt_headroom`` at every corner, all from ``whole``; ``make crossings``.
   * - A 250 pH coil in series from emit, the first way to win back the gain, presents a low resistance to emit at 28 to 30 GHz. It shunts the pair's tail current at twice the oscillation frequency, so the free-running frequency fell by 1% and the tank amplitude at fast_hot code 0 by 13%, and the calibration bench's review cases at fast_hot fell from 34 to 28 of 35.
     - serious (found by the calibration bench)
     - The coil runs from the base to the stage's bias node instead, with a 75 fF input MIM, so emit sees about 50 ohm while the base swings about 1.4 times emit. The amplitude loss is 3.4%, and the tank coil stays at 450 pH.
     - Rows ``tuning_top`` and ``tuning_bottom``; the calibration bench's review cases (30 of 35 at fast_hot, see the datasheet's open items).
   * - With slow HBTs and passives at 100 C and 1.43 V, the series input resonance falls from about 27.5 GHz to 24.75 GHz as the stage's current and input capacitance grow, and the output at 28 GHz falls to -3.99 dBm (-3.44 dBm with fast MOS at the same conditions). The project's crossings never put slow HBTs in the heat at the lowest supply.
     - serious
     - The base coil in place of the series coil, and two crossings added (``cross_slow_hot`` and ``cross_fast_mos_low``). The base coil gives -3.41 dBm at ``cross_slow_hot`` and -2.97 dBm at ``cross_fast_mos_low`` (``make crossings`` on commit 80fd521), where the buffer before the match gave -3.88 dBm at ``cross_slow_hot``. Other base tunings, a lower-Q base network and bias changes reached -2.95 dBm there at best, at a cost of 1 to 3 dB at the sign-off corners.
     - ``make crossings``; the item ``crossing_slow_hot`` on the pending list.
   * - A tuned amplifier with coils at both ports can oscillate through the collector-base capacitance. The buffer before the match was only conditionally stable above 40 GHz (mu 0.93 at 52 GHz between 50 ohm ports).
     - serious
     - None needed for the matched stage: the cascode keeps the reverse transmission under -43 dB, and the stage is unconditionally stable from 1 to 100 GHz.
     - Row ``buffer_stable`` (the smaller of the load and source forms of mu over 1 to 100 GHz, at least 1) at every corner, from ``buffer_stability``.
   * - The tank rails run about 290 um from the coil's ports past the 211 um bank column to the doubler, about 1.0 nH/mm of loop inductance against the 450 pH coil, and the extraction shorts them. The schematic core split as drawn moved the free-running output by -4.1% to -10%, and with the larger split code 63 never settled, with a second oscillation near 63 GHz.
     - serious (found in the layout)
     - The core is redrawn compact: the bank in four MIM columns a side right behind the pair under a TopMetal1 plate, the tail moved east out of the rails' way. ``layout/core.tcl`` prints each segment's loop inductance (10.1, 41.8 and 46.9 pH from coil to pair, pair to bank and bank to doubler, against 10.1, 142.6 and 131.6 pH before). The split bench runs the schematic core with the segments between pair, bank and doubler, and the extracted benches carry a series inductance fitted to it (design notes, Layout).
     - Row ``rail_tone`` at every corner, from ``split`` (the first core failed it at every corner); rows ``tuning_top``, ``tuning_bottom`` and ``step`` with the rails in the tank model; the core's LVS fault ``core_open_cross``; ``make crossings``.
   * - A one-code dither guard moves only after its own probes unlock the output. At tt, with a 50 mV bump and a 9 mV offset, a move needs a rise over 12.3 mV while the inward rise two codes from an edge is 5.6 to 9.8 mV. On the cooling side the outward probe leaves lock from 0.83 of the half-range while the guard first moves at 0.935, and each probe moves the output's phase by 20 to 37 degrees.
     - serious
     - No dither guard and no tracking. The drift bench calibrates the model at the temperature and supply ends where the tank runs highest and lowest and drifts it around all four ends with the code held, checking the lock at every step. Where it found cases that calibration left unlocked, the search's end rules were mended (fifth round).
     - Rows ``drift_lock`` and ``drift_hold`` (model, every corner) and ``drift_transistors`` (the worst case of each calibration end on the RF path), from ``drift``; ``make drift``.
   * - One 2^16-cycle interval at the model's 20 ps step is 3.3e7 steps, so the planned drift ramps would take 1.5 to 2 hours, and 9 to 18 more locked runs of the whole circuit would come on top of today's CI.
     - serious
     - With the code held, no ramp of the model needs more than a few microseconds: each case drifts around the four ends in steps of 1 ns, 250 to a leg, slow against the lock's settling of 1 to 3 ns, so long steps were not needed. The transistor runs use the RF path for 10 ns and only the worst case of each calibration end, and ``make drift`` runs three of each.
     - The README's clean-clone CI time, under 150 core-minutes.
   * - The detector's and the comparator's planted faults patch only their xschem files. Once the blocks are drawn, their rows simulate the unpatched extraction, so neither fault would fail.
     - serious
     - Each such fault is to patch the schematic and the Magic script and rebuild both, so that LVS still matches and the extraction carries the slip.
     - *pending* (``drawn_detector``, ``drawn_comparator``): the faults check of every configuration with those blocks drawn.
   * - The rppd shunt carries the collector's swing. In the reviewed cut (5 um wide) that was 0.66 to 0.73 mA/um rms at fast_hot, and the 90 ohm shunt of the base-coil stage at 6 um wide would carry 0.81 mA/um, against the kit's limit of 1.2 mA/um for 11 years at 105 C.
     - minor
     - The shunt is 8 um wide (8 um by 2.5 um), 0.61 mA/um rms at fast_hot at 30 GHz.
     - A locked run of the RF path at fast_hot at 30 GHz with the collector saved (0.618 V peak across the shunt), outside sign-off.
   * - A lumped rail inductance in series outside the core keeps the tank one resonator, so a tone row on it could never fail.
     - minor
     - The tone row is the split bench's, which carries the segments inside the schematic core.
     - Row ``rail_tone``, from ``split``.
   * - The bank needs about 5,400 um2 at the unit pitch of the first core, more than fits within 40 um of the coil's ports.
     - minor
     - The rails' length is set by the split bench. Its sweep showed that only the pair-to-bank segment sets the rail mode, so the bank's heaviest groups sit nearest the pair and the doubler's segment stays longer.
     - Row ``rail_tone``; the segment sweep in the design notes (Layout).
   * - A code change across 31 and 32 switches six bits at once, and 50 ps of skew between them moves the tank by about 31 codes for that time.
     - minor
     - Nothing changes the code while locked: mission mode holds the calibrated code, and the drift bench shows that this keeps the lock.
     - Rows ``drift_lock`` and ``drift_hold``.

Fifth round
-----------

Mission mode was built as the fourth round asked: no tracking, and a drift bench on the model with its worst cases on the transistors. Its first runs found two faults in the calibration's search, and the built bench was then read by one reviewer who had no part in it, who ran the logic, the model and free-running decks of the RF path in a scratch copy. The reviewer found no case within the specification where the search's new end rules end unlocked, over 600 references between the grid's points at -9 to +9 mV at every corner. The rows in the last column ran on the changed bench.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At 100 C with the supplies at their lowest, the free-running amplitude at det falls by 16.9 mV from code 0 to code 4 at tt's process against a fall threshold of 16.2 mV. With no offset the first comparison reads a fall, and the search ends on code 0, unlocked (7.075, 7.425 and 7.475 GHz at tt, ten references at fast_hot).
     - serious (found by the drift bench)
     - A fall before any rise no longer ends the search. The first one is kept and sets the end code only if no rise follows by code 63.
     - Logic bench case ``early_fall_above_bump``; rows ``drift_lock`` and ``drift_hold``.
   * - At tt's process, 100 C and the lowest supplies, 7.025 GHz with +9 mV: the bump's fall, smallest where the lock edge lies between compared codes, stays under the fall threshold and the offset. The search runs on to code 63 and ends halfway between the rise at 36 and 63, on code 49, unlocked.
     - serious (found by the drift bench)
     - A search that reaches code 63 after a rise ends two codes past the latest rise.
     - Logic bench case ``fall_missed``; rows ``drift_lock`` and ``drift_hold``.
   * - The tank is not monotonic in temperature: at tt it runs highest between 40 and 70 C at codes 12, 26 and 28, 4.5 to 6.4 MHz above its frequency at 100 C and 10 to 12 MHz above a straight line from -20 to 100 C. A loop through the four ends of the ranges misses it, by 0.02 to 0.04 of the half-range (cold_high, 7.25 GHz, code 26: 0.714 printed, 0.693 at 60 C).
     - minor
     - The loop passes through 50 C at both supplies, with the injection and Q measured there.
     - Rows ``drift_lock`` and ``drift_hold`` over six states.
   * - The 25 MHz grid misses the worst reference, where the end code changes between grid points: at slow_cold, calibrated at 100 C with the supplies low, 7.444 GHz with plus or minus 9 mV ends on code 6 with a drift margin of 0.336, against the 0.377 printed for 7.45 GHz.
     - minor
     - The bench bounds the margin between neighbouring grid references whose codes differ, each code taken at the other reference too (between_margin_min, 0.202 at slow_cold). It covers the two neighbours' codes only.
     - ``drift.between_margin_min``, printed.
   * - The model's tank at the drift states was less exact than at the corners: at -20 C the curve through codes 0, the middle and 63 lay 15 to 17 MHz high at codes 43 to 45 (about 1100 ppm), and a hot state that borrowed the cold curve's shape lay up to 7.7 MHz off.
     - minor
     - Each state scales the curve by five transients, at codes 0 and 63, the middle code and halfway from it to each end.
     - The transistor runs of the worst cases, whose offsets from the free-running output lie close to the model's margins (``doc/drift_results.rst``).
   * - Calibration ends chosen on the tank's mean over the codes: at fast_hot's process the tank at -20 C runs 92 MHz under the tank at 50 C at code 20 and 46 MHz over it at code 60, so the two ends on the mean left out the states where some codes run highest or lowest.
     - minor (found while building)
     - Each case is calibrated at the two states where the tank at its expected code runs highest and lowest, each with its own detector and comparator.
     - Rows ``drift_lock`` and ``drift_hold``.
   * - The documents gave 100 uA into each bias pin. The benches add 100 kohm from ``vcc``, and with an ideal 100 uA the output at ``cross_fast_mos_low`` falls under -3 dBm.
     - minor
     - The documents name the benches' source.
     - Datasheet, Operating conditions.
   * - The comparator offset row ran at tt on samples 1 to 30; at fast_hot with det at 0.28 V the sigma was 4.18 mV over 90 samples.
     - serious
     - A 0.3 um long tail.
     - Row ``comparator_offset_fast_hot``; ``make comparator-offset``.
