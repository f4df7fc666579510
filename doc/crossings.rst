Corner crossings
================

The sign-off corners move process, passives, HBTs, supplies and temperature together: tt, slow_cold and fast_hot. The specification's ranges also let them cross, because the MOS, the HBTs and the passives are separate corners of the kit and the two supplies are independent. Before the corners count as closed, the shortest bench of each block runs once at five crossings. These runs are not part of CI.

The crossings are the corners of ``benches/crossings.toml``. That file includes ``signoff/quadrupler.toml``, so it reuses its cells, benches and rows, and it adds only ``[[corner]]`` entries. It lies outside ``signoff/``, so ``signoff run`` in CI never reads it.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 20 8 14 8 8 8 34

   * - Crossing
     - MOS
     - Passives and HBTs
     - vcc
     - vdd_dig
     - Temperature
     - What it stresses
   * - ``cross_slow_cold``
     - ss
     - wcs
     - 1.43 V
     - 1.14 V
     - -20 C
     - Stacks at the highest Vbe. It is the same corner as slow_cold and is kept so that the table is complete.
   * - ``cross_fast_hot_low``
     - ff
     - bcs
     - 1.43 V
     - 1.14 V
     - 100 C
     - The largest swings with the least supply.
   * - ``cross_fast_hot_split``
     - ff
     - bcs
     - 1.58 V
     - 1.14 V
     - 100 C
     - The RF blocks at their highest supply while the bank switches and the comparator get the lowest gate drive.
   * - ``cross_slow_mos``
     - ss
     - bcs
     - 1.43 V
     - 1.14 V
     - -20 C
     - Weak bank switches with the least tank capacitance (code 63 runs highest), fast HBTs in the cold (most gain).
   * - ``cross_fast_mos``
     - ff
     - wcs
     - 1.58 V
     - 1.14 V
     - 100 C
     - Strong switches with the most tank capacitance (code 0 runs lowest), slow HBTs in the heat (least gain).

The passives stay with the HBTs, because the MIM values and the HBT capacitances move the tank frequency the same way, so that each pairing puts one tuning edge at its extreme against the MOS corner. The digital supply is at its low end at every crossing, where the bank switches and the comparator are weakest.

Running the crossings
---------------------

Run ``make crossings`` from the project's root. It netlists the schematics and runs ``tuning``, ``startup``, ``whole``, ``comparator`` and ``hold`` at every crossing, each as ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``. At most ``CORES`` ngspice processes run at once (3 by default). ``whole`` counts as three and ``tuning`` as two, so no more than three benches run at a time. Each bench's output goes to ``build/crossings/logs/BENCH.CROSSING.log`` and its run folder to ``build/crossings/runs/``.

The script writes ``build/crossings/table.md``, with every figure that a row of ``signoff/quadrupler.toml`` holds, at each crossing, and the verdict that ``signoff sim`` printed for that row. A row that the sign-off configuration holds at tt alone (power, lock_typ) is still judged at the crossing, and the table says so. With ``--samples 0`` the comparator runs once without mismatch, so ``offset_mv`` is the nominal offset and the sigma row is not judged. The table also lists ``whole.headroom_min_v``, which the design holds at 75 mV or more.

To rerun one case and rewrite the table, for example:

.. code-block:: sh

   python3 benches/crossings.py --bench whole --crossing cross_fast_mos

``--table`` rewrites the table from the logs that are there and runs nothing.

First pass
----------

This pass predates the drawn core, the four-device oscillator pair, the eight-unit tail and the final buffer, so its figures do not describe the circuit as it now stands. The crossings of the current circuit have not been run yet, and the item stands on the pending list. After this pass the buffer was changed for its two misses below, and ``whole`` on the schematic core then gave -1.28 and -0.98 dBm at ``cross_fast_mos`` (``signoff sim benches/crossings.toml whole --corner cross_fast_mos --schematic --samples 0``) and at least 77 mV of margin for every buffer HBT at the five crossings (``whole`` or single locked runs at 7.25 GHz), still with the 1.4 mA oscillator tail.

The table below comes from one run of the crossings on 2026-12-21, on the working tree on top of commit 14155b5, view: schematic (transistors with estimated wire loads). The bank schematic (``xschem/cap_bank.sch``) was taken as in that commit, because the working tree then held the bank as vectors of instances, and their node names (``sw_a1[1]``) break the ratings check of ``whole``. Both describe the same circuit. The runs took about 46 minutes of wall time on three cores, in three pieces, because the first run was stopped to change the scheduler. A single ``make crossings`` needs about 40 minutes on three free cores.

Values are as the benches print them, and a bold word marks a row that is missed at that crossing. The power and lock_typ rows hold tt alone in sign-off and are shown for reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ``cross_slow_cold``
     - ``cross_fast_hot_low``
     - ``cross_fast_hot_split``
     - ``cross_slow_mos``
     - ``cross_fast_mos``
   * - ``whole.locked_count``
     - at least 3 frequencies
     - 3
     - 3
     - 3
     - 3
     - 3
   * - ``whole.pout_28_dbm``
     - at least -3 dBm
     - -1.5826
     - 1.0168
     - 2.0783
     - 3.6483
     - -3.2447 **missed**
   * - ``whole.pout_30_dbm``
     - at least -3 dBm
     - -1.1074
     - 1.1113
     - 2.0364
     - 3.7545
     - -3.0115 **missed**
   * - ``whole.power_mw``
     - at most 50 mW, tt alone
     - 27.412
     - 30.111
     - 35.5
     - 28.471
     - 33.294
   * - ``whole.locked_count``
     - at least 3 frequencies, tt alone
     - 3
     - 3
     - 3
     - 3
     - 3
   * - ``whole.soa_violations``
     - at most 0 violations
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``whole.headroom_min_v``
     - at least 0 V
     - 0.072743
     - 0.073877
     - 0.067471
     - 0.012988
     - 0.093466
   * - ``tuning.max_step_mhz``
     - at most 125 MHz
     - 103.85
     - 97.987
     - 97.623
     - 97.05
     - 104.45
   * - ``tuning.f_top_ghz``
     - at least 30 GHz
     - 30.322
     - 32.816
     - 32.812
     - 32.893
     - 30.241
   * - ``tuning.f_bottom_ghz``
     - at most 28 GHz
     - 25.242
     - 27.898
     - 27.911
     - 28.014 **missed**
     - 25.133
   * - ``startup.settle_ns``
     - at most 20 ns
     - 4.3424
     - 3.4271
     - 3.3546
     - 2.9908
     - 5.7859
   * - ``comparator.offset_mv``
     - at most 3 mV
     - 0.068975 (one run, no mismatch)
     - 0.28945 (one run, no mismatch)
     - 0.29983 (one run, no mismatch)
     - -0.12455 (one run, no mismatch)
     - 0.009 (one run, no mismatch)
   * - ``comparator.polarity_errors``
     - at most 0 decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``comparator.threshold_mv``
     - at least 5, at most 10 mV
     - 6.7324
     - 6.3197
     - 6.2797
     - 6.7697
     - 6.7138
   * - ``hold.droop_mv``
     - at most 1 mV
     - -0.0004
     - -0.2088
     - -0.1969
     - -0.0005
     - -0.1656

The hbt_headroom row asks only that the 0.25 V rule holds, and the design aims at 75 mV beyond it. The smallest margins of ``whole`` at each crossing are:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Buffer
     - Detector
     - Doubler or oscillator
   * - ``cross_fast_hot_low``
     - 127 mV (buffer.q3)
     - 74 mV (detector.q3)
     - 89 mV (doubler.q1a)
   * - ``cross_fast_hot_split``
     - 107 mV (buffer.q3)
     - 67 mV (detector.q3)
     - 82 mV (doubler.q1a)
   * - ``cross_fast_mos``
     - 279 mV (buffer.q1)
     - 93 mV (detector.q3)
     - 101 mV (doubler.q1a)
   * - ``cross_slow_cold``
     - 121 mV (buffer.q1)
     - 73 mV (detector.q3)
     - 204 mV (doubler.q1a)
   * - ``cross_slow_mos``
     - 13 mV (buffer.q3)
     - 55 mV (detector.q3)
     - 190 mV (vco.q1)

Misses
------

Output power at ``cross_fast_mos``
   ``pout_28_dbm`` is -3.24 dBm and ``pout_30_dbm`` is -3.01 dBm, so both rows miss their -3 dBm. Slow HBTs in the heat give the buffer its least gain at 29 GHz. At ``cross_slow_mos`` fast HBTs in the cold give its most, so the output power spans about 7 dB across the two crossings, against 3 dB across the sign-off corners, where the HBT corner and the temperature partly cancel. More stage current here would push the cascode at ``cross_slow_mos`` past its Vce rating. The buffer needs an output swing that does not follow the HBT corner and the temperature, for example a stage bias regulated on the output amplitude. This is not done yet.

Buffer headroom at ``cross_slow_mos``
   The cascode keeps 13 mV above the 0.25 V rule, so the hbt_headroom row is met but the 75 mV aim is not. Its collector swings 1.28 V peak to peak, from 0.26 V to 1.54 V of Vce, which is the same gain spread as above.

Tuning at ``cross_slow_mos``
   Code 63 runs at 28.014 GHz, just above the 28.0 GHz that ``tuning_bottom`` allows. Slow bank switches with the smallest MIM values raise the lowest frequency. This is a miss of the bank and tank, not of the buffer.

Detector headroom
   The detector's Q3 keeps 55 to 74 mV at every crossing, under the 75 mV aim, though the rule itself holds.

The first run of these crossings found one more fault, which is mended. The buffer's bias reference ran near one ninth of the stage's current density, so the 16 to 1 mirror followed the HBT corner at high current. The stage current, seen as the drop across the match coil, rose by about 38% at ``cross_slow_mos`` and fell by about 32% at ``cross_fast_mos``, where ``pout_28_dbm`` was -4.5 dBm. The reference now runs at 875 uA, the stage's own density, without emitter degeneration.
