Corner crossings
================

The sign-off corners move process, passives, HBTs, supplies and temperature together: tt, slow_cold and fast_hot. The specification's ranges also let them cross, because the MOS, the HBTs and the passives are separate corners of the kit and the two supplies are independent. Before the corners count as closed, the shortest bench of each block runs once at the crossings below. These runs are not part of CI.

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
   * - ``cross_slow_hot``
     - ss
     - wcs
     - 1.43 V
     - 1.14 V
     - 100 C
     - Slow HBTs in the heat at the lowest supply, where the buffer has the least gain and its input capacitance is largest.
   * - ``cross_fast_mos_low``
     - ff
     - wcs
     - 1.43 V
     - 1.14 V
     - 100 C
     - ``cross_fast_mos`` at the lowest RF supply.

The passives stay with the HBTs, because the MIM values and the HBT capacitances move the tank frequency the same way, so that each pairing puts one tuning edge at its extreme against the MOS corner. The digital supply is at its low end at every crossing, where the bank switches and the comparator are weakest.

Running the crossings
---------------------

Run ``make crossings`` from the project's root. It netlists the schematics, draws the core and runs ``tuning``, ``split``, ``startup``, ``whole``, ``comparator``, ``comparator_polarity`` and ``hold`` at every crossing, each as ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``. At most ``CORES`` ngspice processes run at once (3 by default). ``whole`` counts as three and ``tuning`` and ``split`` as two each. Each bench's output goes to ``build/crossings/logs/BENCH.CROSSING.log`` and its run folder to ``build/crossings/runs/``.

The script writes ``build/crossings/table.md`` and the results table of this page, ``doc/crossings_results.rst``, with every figure that a row of ``signoff/quadrupler.toml`` holds, at each crossing, and the verdict that ``signoff sim`` printed for that row. A row that the sign-off configuration holds at tt alone (power, lock_typ) is still judged at the crossing, and the table says so. With ``--samples 0`` the comparator runs once without mismatch, so ``offset_mv`` is the nominal offset and the sigma row is not judged. The table also lists ``whole.headroom_min_v``, which the design holds at 75 mV or more.

To rerun one case and rewrite the table, for example:

.. code-block:: sh

   python3 benches/crossings.py --bench whole --crossing cross_fast_mos

``--table`` rewrites the table from the logs that are there and runs nothing.

Results
-------

The table below comes from one ``make crossings CORES=5`` on the circuit of commit 565d1da, the circuit of the clean-clone sign-off named in the README: the compact core with its rails in the tank model, the matched output stage, the comparator with unequal thresholds and the doubler's 0.8 mA sinks. ``benches/crossings.py`` wrote it, with the run and the commit in its first line, and every bench ran as it does in sign-off. The ``split`` bench (``rail_tone``) runs at the crossings too.

Every row holds at every crossing but the output power at ``cross_slow_hot``: -3.36 dBm at 28 GHz and -3.05 dBm at 30 GHz against -3 dBm, where the buffer's HBTs are slowest. The item ``crossing_slow_hot`` on the pending list keeps both misses, and the design notes (Buffer) give their cause and the attempts. ``cross_fast_mos_low`` holds with -2.87 and -2.76 dBm with the benches' bias source, and fails, under -3 dBm, with an ideal 100 uA into each pin. The rail tone reads the measurement's floor of 58.4 dB at every crossing, the largest step is 121.8 MHz (``cross_fast_mos``), code 0 reaches 30.73 GHz at the least (``cross_slow_hot``) and code 63 reaches down to 27.64 GHz at the most (``cross_slow_mos``). The return loss is at least 18.9 dB. Every HBT keeps at least 72 mV beyond the saturation rule, the least being at ``cross_slow_mos``, 3 mV under the 75 mV that the design aims at. A value that misses its row, or whose row is not judged at a crossing, carries signoff's verdict beside it. The sign-off configuration holds ``power`` and ``lock_typ`` at tt alone, and they are shown for reference.

.. include:: crossings_results.rst

History
-------

A first pass of these crossings ran on the schematic, before the drawn core, with the oscillator pair two devices a side and DC-coupled. It found the output power at ``cross_fast_mos`` (-3.24 dBm), the buffer's cascode 13 mV beyond the saturation rule at ``cross_slow_mos``, code 63 at 28.014 GHz at ``cross_slow_mos``, the detector replica at 55 to 74 mV, and a buffer bias reference that followed the HBT corner. The design notes keep the causes and fixes of the buffer and detector findings, and the bank's fixed MIM has been retuned since.

A second pass ran on the extracted core of commit ba5429d (four pair devices a side with MIM-coupled bases, 1.3 mA tail), with the unmatched buffer and the comparator's earlier symmetric threshold, and every row held at the five crossings of that time. After the output was matched, ``whole`` ran again at those five and at ``cross_slow_hot`` and ``cross_fast_mos_low`` (commit 80fd521), where the output at 28 GHz was -3.41 dBm and -2.97 dBm. The first drawn core's rails were not in the tank model of either pass.
