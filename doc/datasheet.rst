Injection-locked frequency quadrupler, 28 to 30 GHz
===================================================

The quadrupler turns a 7.0 to 7.5 GHz differential reference into a locked 28 to 30 GHz clock that drives 50 ohm. It is built on IHP SG13G2 and is meant as the transmit clock of an optical-link chip. A Gilbert-cell squarer doubles the reference and injects its differential 14 to 15 GHz current across the tank of a cross-coupled npn13G2 LC oscillator, which locks to it. The push-push second harmonic at the pair's common emitter drives a cascode buffer into the 50 ohm load. A 6-bit switched MIM bank places the oscillator's free-running frequency inside its lock range, and at power-up the calibration logic finds the bank code nearest the lock centre from the amplitude of the tank, which peaks where the oscillator locks.

.. code-block:: text

   ref_p/ref_n --[100 ohm, MIM coupling]--> doubler --(14 to 15 GHz current)--+--> tank_p/tank_n
                                                                                |     |    |    |
                                      tank spiral (418 pH, outside the core) --+     |    |    +--> detector --> det --> comparator --> decision
                                      cap_bank <-- code[5:0] -------------------------+    |                                               |
                                      vco_core (cross-coupled pair, MOS tail) <------------+                                               |
                                          | emit (28 to 30 GHz, push-push)                                         cal_logic <-------------+
                                      buffer (cascode, base coil 140 pH) --> match coil (290 pH) --> out (50 ohm)    |
                                                                                  code[5:0], sample, strobe, swap, shift

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Description and range
   * - ``ref_p``, ``ref_n``
     - input
     - Reference, 7.0 to 7.5 GHz, 0.3 V peak differential at the pins, AC-coupled inside and terminated in 100 ohm differential.
   * - ``out``
     - output
     - 28 to 30 GHz, at least -3 dBm into 50 ohm at every corner, matched to 50 ohm (return loss at least 10 dB over 28 to 30 GHz). The output is AC-coupled through a MIM.
   * - ``clk``
     - input
     - 100 MHz calibration clock, logic levels of ``vdd``.
   * - ``rst_n``
     - input
     - Asynchronous reset of the calibration logic, active low.
   * - ``start``
     - input
     - A rising edge (or a high level at the end of reset) starts a calibration from code 0.
   * - ``done``
     - output
     - High when calibration has ended; the code then holds.
   * - ``no_peak``
     - output
     - High with ``done`` when the search saw neither a rise nor a fall of the amplitude (no reference, or the reference outside the tuning range). The code is then 63.
   * - ``code[5:0]``
     - output
     - Bank code chosen by calibration; code 0 is the highest frequency. The bank's inputs ``code0`` to ``code5`` of the analog part take it.
   * - ``ib_vco``, ``ib_dbl``, ``ib_buf``, ``ib_det``
     - input
     - Bias currents, each a 100 uA source with 100 kohm from ``vcc`` in parallel, as in every bench of the RF path and every block run of the model. The figures hold for this source, which puts more than 100 uA into the pin. The comparator and hold benches feed ``ib_det`` from a 100 uA source with 100 kohm to ``vss`` in parallel.
   * - ``vcc``
     - supply
     - RF supply, 1.43 to 1.58 V: doubler, oscillator, buffer, detector, the tank coil's centre tap and the match coil.
   * - ``vdd``
     - supply
     - Digital supply, 1.14 to 1.26 V: comparator, bank switches and calibration logic.
   * - ``vss``
     - ground
     - Common ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Range
     - Corner used in sign-off
   * - ``vcc``
     - 1.43 to 1.58 V
     - 1.50 V at tt, 1.43 V at slow_cold, 1.58 V at fast_hot
   * - ``vdd``
     - 1.14 to 1.26 V
     - 1.20 V at tt, 1.14 V at slow_cold, 1.26 V at fast_hot
   * - Junction temperature
     - -20 to 100 C
     - 27 C at tt, -20 C at slow_cold, 100 C at fast_hot
   * - Process
     - tt, ss, ff with typical, worst and best passives and HBTs
     - slow_cold is ss with wcs passives and HBTs, fast_hot is ff with bcs
   * - Reference amplitude
     - 0.3 V peak differential at the pins
     - from a 100 ohm differential source of 0.6 V peak EMF
   * - Bias currents
     - 100 uA with 100 kohm from ``vcc`` in parallel, into each ``ib_*`` pin
     - the same at every corner
   * - Load
     - 50 ohm
     -

An ideal 100 uA source gives less output power.

The crossings of these ranges (slow and cold; fast and hot at the lowest supplies; fast and hot with ``vcc`` high and ``vdd`` low; slow MOS with fast passives and HBTs, and the reverse at either end of ``vcc``; slow HBTs and passives in the heat at the lowest supplies) were run outside sign-off (``doc/crossings.rst``). Every row held there, except the output power with slow HBTs and passives at 100 C and 1.43 V, which is -3.36 dBm at 28 GHz and -3.05 dBm at 30 GHz (see Limitations). With an ideal 100 uA into each ``ib_*`` pin the output power at ``cross_fast_mos_low`` fails as well.

Performance
-----------

Every figure comes from the run of ``bash .ci/run`` on a clean clone of commit e5ffd45 (``signoff run signoff/core.toml`` and ``signoff run signoff/quadrupler.toml``, both SIGNOFF PASS), but for the comparator's and the hold's rows, which come from the same run on commit d00ebd5 (both SIGNOFF PASS). The view says what was simulated. *Extracted core* is Magic's extraction of the drawn core, capacitance only, with the buffer, detector and comparator as schematics. *Model* is the real-number model with parameters from block runs of the extracted core at the same corner. *Logic* is the RTL or the routed standard cells.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - View
   * - Locks at 7.0, 7.25 and 7.5 GHz with the code of the corner's tuning curve
     - 3 of 3
     - 3
     - 3
     - 3
     - extracted core
   * - Locks at both edges of a 250 MHz output window, 7.0 GHz code
     - 2 of 2
     - 2
     - 2
     - 2
     - extracted core
   * - Output power at 28 GHz into 50 ohm
     - at least -3 dBm
     - +2.46 dBm
     - +1.19 dBm
     - +2.56 dBm
     - extracted core
   * - Output power at 30 GHz into 50 ohm
     - at least -3 dBm
     - +3.36 dBm
     - +1.94 dBm
     - +3.70 dBm
     - extracted core
   * - 7 GHz tone below the 28 GHz carrier
     - 25 dBc at tt, 20 dBc over mismatch
     - 96.1 dBc, worst of 8 samples 86.4 dBc
     - 
     - 
     - extracted core
   * - 14 GHz tone below the 28 GHz carrier
     - 25 dBc at tt, 20 dBc over mismatch
     - 53.1 dBc, worst of 8 samples 48.7 dBc
     - 
     - 
     - extracted core
   * - Power from both supplies, locked at 7.25 GHz
     - at most 50 mW at tt
     - 33.5 mW
     - 
     - 
     - extracted core
   * - Free-running output at code 0
     - at least 30.0 GHz
     - 31.85 GHz
     - 30.86 GHz
     - 32.91 GHz
     - extracted core
   * - Free-running output at code 63
     - at most 28.0 GHz
     - 26.38 GHz
     - 25.33 GHz
     - 27.56 GHz
     - extracted core
   * - Largest step between adjacent codes
     - at most 125 MHz
     - 117.4 MHz
     - 121.3 MHz
     - 114.5 MHz
     - extracted core
   * - Strongest output tone that is no harmonic of the oscillation, free-running at codes 0 and 63, with the tank rails between pair, bank and doubler
     - at least 30 dB
     - 58.4 dB
     - 58.4 dB
     - 58.4 dB
     - schematic core with the drawn rails (58.4 dB is the measurement's floor)
   * - Start-up to 90% of the final swing after a 1 ns supply ramp, code 63
     - at most 20 ns
     - 8.25 ns
     - 12.25 ns
     - 6.25 ns
     - extracted core
   * - Ratings exceeded in the locked runs (HBT Vce, Vbe, Vbc, MOS 1.6 V)
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - Smallest HBT margin beyond the saturation rule
     - at least 0 V
     - 0.123 V
     - 0.110 V
     - 0.091 V
     - extracted core
   * - Calibration ends locked at 7.0, 7.25 and 7.5 GHz with plus and minus 9 mV of comparator offset
     - 6 of 6
     - 6
     - 6
     - 6
     - model
   * - Calibration review cases ending locked
     - none set
     - 35 of 35
     - 35 of 35
     - 35 of 35
     - model
   * - Model lock range against the transistors at the 7.25 GHz code
     - within 20%
     - 11.8%
     - 
     - 
     - model, extracted core
   * - Transistor lock window at the output, 7.25 GHz code
     - at least 500 MHz (stretch)
     - 1258 MHz
     - 
     - 
     - extracted core
   * - Output phase noise at 1 MHz over the reference's, for a reference of -140 dBc/Hz (estimate)
     - at most 13 dB (stretch)
     - 12.28 dB
     - 12.26 dB
     - 12.33 dB
     - model, .noise of the doubler
   * - Comparator offset sigma, 30 mismatch samples
     - at most 3 mV
     - 0.72 mV
     -
     -
     - schematic
   * - Comparator offset sigma in the calibration logic's own sequence, det 0.28 V, 60 mismatch samples
     - at most 3 mV
     -
     -
     - 2.37 mV
     - schematic
   * - Comparator fall threshold
     - 15 to 25 mV
     - 17.41 mV
     - 16.27 mV
     - 18.05 mV
     - schematic
   * - Comparator rise threshold
     - 2 to 6 mV
     - 3.36 mV
     - 3.47 mV
     - 4.43 mV
     - schematic
   * - Detector gain, per volt of differential tank amplitude
     - at least 0.37 at tt
     - 0.422
     - 0.428
     - 0.384
     - schematic
   * - Output return loss, 28 to 30 GHz
     - at least 10 dB
     - 24.8 dB
     - 21.4 dB
     - 20.7 dB
     - extracted core, small-signal
   * - Output stage stability: smallest mu between 50 ohm ports, 1 to 100 GHz
     - at least 1
     - 1.0002
     - 1.0002
     - 1.0002
     - schematic, small-signal
   * - Reference input return loss, 7.0 to 7.5 GHz
     - none set
     - 18.9 dB
     - 17.9 dB
     - 18.8 dB
     - extracted core, small-signal
   * - Logic bench failures and unknown outputs after reset
     - 0 and 0
     - 0 and 0
     -
     -
     - logic, with the model
   * - Calibration logic routed: violations, worst setup and hold slack at the slow and fast corners with a 5% derate
     - 0, at least 0 ns, at least 0 ns
     - 0, 6.11 ns, 0.098 ns
     -
     -
     - logic

The comparator's offset in the calibration logic's own sequence, over mismatch samples 1 to 90 at each sign-off corner at the lowest and highest det that calibration compares there (``make comparator-offset`` on the circuit of commit 3ab58c8, schematic detector and comparator). The sign-off row ``comparator_offset_fast_hot`` runs the worst of these, fast_hot with det at 0.28 V, over samples 1 to 60.

.. include:: comparator_offset_results.rst

Output stage
------------

The push-push output at the pair's common emitter (``emit``, 40 to 60 mV of 28 to 30 GHz) drives a cascode of npn13G2 through a 75 fF MIM. A 140 pH coil from the stage's base to its bias node tunes out the stage's input capacitance and, with that MIM, steps the swing up about 1.4 times at the base while ``emit`` sees about 50 ohm, so the oscillator loses only about 3% of its amplitude to the buffer. At the cascode's collector a 290 pH coil to ``vcc`` and a rppd of about 90 ohm form the source, and a 152 fF series MIM matches it to 50 ohm at ``out``. The stage draws 13 to 19 mA from ``vcc`` at its operating point, depending on the corner, and somewhat more when driven. It runs slightly into compression at the sign-off corners, which flattens the output over the corners, and the carrier's second harmonic at 56 GHz stands about 22 dB under the carrier at tt.

Place both buffer coils close to the buffer, each with a Q of about 10 at 29 GHz. The output is DC-blocked by its series MIM, and the load must be 50 ohm: the match and the cascode's swing window are set for it. The stage is unconditionally stable between 50 ohm ports from 1 to 100 GHz at every corner (Edwards and Sinsky's mu of at least 1, Rollett's K of at least 6), so an open, a short or a bond wire at ``out`` cannot make it oscillate.

Calibration
-----------

The oscillator's amplitude peaks where it locks to the injection, because the injected current then adds in phase to the tank current. Calibration climbs the bank code from the top of the frequency range and stops on the middle of that amplitude bump, which is the code nearest the lock centre. The detector follows the tank amplitude through a filter of about 40 ns, the comparator samples det onto its hold capacitor, and the logic compares det at one code with the sample taken four codes earlier.

Hold ``rst_n`` low while the supplies and the reference come up, then raise ``start`` (or hold it high through reset). The logic, clocked at 100 MHz, then runs these steps:

#. Set code 0 and wait 64 clocks, about fifteen detector time constants.
#. Raise ``sample`` for four clocks, so that the hold capacitor follows det, and let it fall to hold the sample.
#. One clock later, move the code up by four and wait 64 clocks.
#. Strobe four times, three clocks apart, and read each decision one clock after its strobe: ``shift`` high with ``swap`` high and low, then ``shift`` low with ``swap`` low and high. ``swap`` rises with ``start`` and stays high between comparisons, because each swap edge pulls the held sample towards det and a falling edge pulls less than a rising one. ``shift`` high compares det with the held sample raised by the rise threshold (3.4 to 4.4 mV), and ``shift`` low with the held sample lowered by the fall threshold (16.3 to 18.1 mV). ``swap`` exchanges the latch inputs, which reverses the sign of the comparator's offset.
#. Count a rise when both decisions at ``shift`` high are 1, and a fall when both at ``shift`` low are 0. Any other outcome is flat. A rise therefore needs det to move up by more than the rise threshold plus the offset's magnitude, and a fall needs it to move down by more than the fall threshold plus that magnitude, whatever the offset's sign. The fall threshold is the larger because the free-running amplitude falls with the code, most over the first four codes: by 16.6 to 17.5 mV at det at the three corners (the calibration bench's model parameters), as much as the fall threshold or more, which is why a fall before any rise does not end the search.
#. Sample at the new code and go on with the next pair, through (56, 60) and then (59, 63).

The search ends on the first fall after a rise, at the midpoint of the latest rise (the upper code of its pair) and the code before the fall (the lower code of the falling pair). A fall with no rise before it does not end the search, because when hot at a low digital supply the free-running amplitude can fall by more than the fall threshold over the top four codes. The first such fall is kept, and if no rise follows by code 63 it means that the bump began at or above code 0: the search then ends at the midpoint of code 0 and the code before that fall. A search that reaches code 63 after a rise has missed the bump's fall, which can stay under the fall threshold and the offset where the lock edge lies between compared codes, and it ends two codes past the latest rise (at most 63), where a fall at the next pair would have put it. One that reaches code 63 with neither a rise nor a fall ends there and raises ``no_peak``. Sums are taken in 7 bits, so no code wraps. At the end ``done`` rises, the code holds, and ``sample``, ``strobe``, ``swap`` and ``shift`` stay low until the next ``start``.

``strobe`` rises only after ``sample`` has fallen, each decision is read 10 ns after its strobe, and ``shift`` and ``swap`` change only while ``strobe`` and ``sample`` are low, one clock before the next strobe. A full search of 16 comparisons takes about 14.4 us.

Mission mode
------------

After power-up, hold ``rst_n`` low until the supplies and the reference are up, raise ``start`` and wait for ``done`` (at most about 14.4 us). Then leave the logic alone: the code holds, and the output stays locked while the temperature moves within -20 to 100 C and the supplies within their ranges. No tracking runs in mission mode, so the code never changes while the clock is in use and no step of it can disturb the output's phase. Calibrate again (``start`` low, then high) only if the reference frequency changes. The output is not locked during a calibration.

Temperature and supply move the free-running output by different amounts at different codes. Between -20 C with both supplies high (``vcc`` 1.58 V, ``vdd`` 1.26 V) and 100 C with both low (1.43 V, 1.14 V) it falls by 150 MHz at code 0 and by 89 MHz at code 63 at tt, while at fast_hot's process the tank at -20 C runs below the tank at 50 C at some codes and above it at others. The lock's half-window at the output is 512 to 588 MHz. Calibration's own centring error adds to the drift, so the drift bench (``drift``) checks the sum on the model at each process corner. It takes the tank at six states of the corner's process (-20, 50 and 100 C, each with both supplies low or both high), calibrates each case at the two states where the tank at its code runs highest and lowest, with the detector and comparator of that state, and then moves the tank with the code held around all six states, checking Adler's lock condition and the phase at every step. The cases are the specification's six, the calibration bench's review cases, and 7.0 to 7.5 GHz in 25 MHz steps at -9, 0 and +9 mV of offset. The two cases of smallest margin then run on the transistors of the RF path, 10 ns at the temperature and supplies of their smallest margin with the code calibrated at the near state.

.. list-table::
   :header-rows: 1

   * - Process corner
     - Cases locked at every instant (model)
     - Smallest margin to the lock edge, fraction of the half-window
     - Its case
     - That case on the transistors
   * - tt
     - 176 of 176
     - 0.611
     - 7.425 GHz, no offset, calibrated at 100 C with the supplies low, at 50 C with them high
     - locked, 219.6 MHz from free running (0.395 of the half-window)
   * - slow_cold
     - 176 of 176
     - 0.374
     - 7.45 GHz, -9 mV, calibrated at 100 C with the supplies low, at -20 C with them high
     - locked, 364.5 MHz from free running (0.625)
   * - fast_hot
     - 176 of 176
     - 0.488
     - 7.05 GHz, -9 mV, calibrated at 100 C with the supplies high, at -20 C with them high
     - locked, 258.0 MHz from free running (0.512)

Between two grid references whose calibrated codes differ, the reference at which the code changes is not known. Taking each of the two codes at the other reference as well bounds the margin there from below: 0.202 at slow_cold, for 7.425 to 7.45 GHz at +9 mV, and more at the other corners. Calibration at conditions other than the six states was not run. The figures come from ``make drift`` (``doc/drift_results.rst``), which runs the six worst cases of each corner on the transistors; CI runs the two worst. Of the review cases with an offset of minus a threshold (5.4 to 6 times the specification's sigma), one ends unlocked at calibration itself at fast_hot's process, as a listed miss.

Curves
------

Each plot is made by ``make plots``, which runs the benches behind it through ``signoff sim`` on the extracted core and plots them with ``benches/plots.py``. The plots here were drawn by ``benches/plots.py`` from the run folders of the clean-clone sign-off of commit 565d1da (``build/signoff/quadrupler``), which hold the same benches at the same corners as ``make plots``.

.. figure:: tuning.png

   Free-running output frequency against the bank code at the three corners (``tuning``, extracted core). The dashed lines mark the 28 and 30 GHz band edges.

.. figure:: window.png

   Lock window at the output against the bank code at the three corners, from the model with its block-run parameters (``calibration``). The window at the 7.25 GHz code was checked against the transistors at tt (``model_agreement``).

.. figure:: spectrum.png

   Output tones with the reference at 7.0 GHz, tt, locked (``spurs``, extracted core).

.. figure:: calibration.png

   A calibration at 7.25 GHz with +9 mV of comparator offset at tt, from the model: det and the held sample, and the code. The amplitude falls with the code until the bump. The rise at (20, 24) and the fall at (28, 32) end the search on code 26, the midpoint of 24 and 28.

.. figure:: return_loss.png

   Return loss of the output and of the reference input at the three corners (``whole``, small-signal with the oscillator quiet).

Layout
------

The oscillator core (pair, bank and doubler) is one Magic cell, ``core``, 147 um by 208 um, drawn by ``layout/core.tcl``. The pair, the bank, the doubler and their rails are mirror-symmetric about the tank axis, the bit inverters lie on the west side and the tail on the east. The coils are not part of it. ``tank_p``, ``tank_n`` and ``vcc`` leave the cell at the coil edge, where you place the 418 pH tank spiral with its centre tap on ``vcc``. The core's own tank rails add 10.1, 41.8 and 46.9 pH of loop inductance from the ports to the pair, on to the bank and on to the doubler, and the tuning range holds for the spiral and these rails together. The buffer needs two more coils beside it: 140 pH from its ``base`` to its ``bias_hbt`` node and 290 pH from the cascode's collector to ``vcc``, each with a Q of about 10 at 29 GHz. The buffer, detector and comparator are schematics, and the calibration logic is a standard-cell block of 368 cells on 18,700 um2 of core from the stock flow. DRC is clean and LVS matches for ``core`` (``signoff/core.toml``).

.. figure:: core.png

   The drawn core (``make core-png``).

Limitations and open items
--------------------------

With slow HBTs and passives at 100 C and 1.43 V, a crossing outside the sign-off corners, the output is -3.36 dBm at 28 GHz and -3.05 dBm at 30 GHz, under the -3 dBm of the specification (``make crossings`` on commit 565d1da). The buffer's HBTs are slowest there, and their input capacitance grows and detunes the base coil. At the same conditions with fast MOS (``cross_fast_mos_low``) the output is -2.87 dBm at 28 GHz and -2.76 dBm at 30 GHz with the benches' bias source, and under -3 dBm with an ideal 100 uA into each pin: -3.79 dBm at 28 GHz and -3.43 dBm at 30 GHz in one run of ``whole`` at that crossing on the circuit of commit 510e7d9 with the 100 kohm taken out of the bias source of ``benches/runs.py`` (extracted core, the other blocks as schematics).

Three of the 540 runs of ``make comparator-offset`` stop on a time step too small, at fast_hot with det at 0.43 V (samples 33 and 85) and at tt with det at 0.40 V (sample 77), and give no offset; the sigma at those levels is over the other runs. With abstol at 10 pA and vntol at 10 uV all three finish (one trial run each, not part of the deck).

A calibration with an offset of minus the fall threshold (16.4 mV at fast_hot's process, 100 C and the lowest supplies, 5.5 times the specification's sigma) can end unlocked, as the drift bench's review case at 7.25 GHz does there. The offset then adds the fall threshold to the rise threshold as well, so a rise needs det to climb by about 20 mV over four codes, more than the bump gives, and the search sees no bump. Every such case at the three sign-off corners ends locked.

The phase noise is an estimate, because ngspice has no periodic noise analysis: the linearised Adler equation with the model's parameters, the doubler's output noise from a .noise run at its quiescent point, and Leeson's formula for the free-running tank with the pair's noise taken equal to the tank's loss noise. The buffer's added noise is left out. The locked output follows the reference times four (12.04 dB) within the lock range of about 280 MHz at the tank, and the doubler adds the rest. The excess grows as the reference gets cleaner and would reach 13 dB for a reference below about -146 dBc/Hz at 1 MHz. The transistor lock window at the 7.25 GHz code, 1258 MHz at tt, meets the stretch row of 500 MHz.

Every figure in this datasheet comes from simulation. The buffer, detector and comparator have no layout, and their wire loads are estimates in their schematics. The drawn core is extracted with capacitance only, and the four coils are lumped models with a Q of 10. The core's tank rails are inductors that the extraction cannot show: the extracted benches carry a series inductance fitted to the split bench, which runs the schematic core with the rails' segments between its blocks and finds no second oscillation at any corner.
