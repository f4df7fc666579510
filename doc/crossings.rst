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

Run ``make crossings`` from the project's root. It netlists the schematics, draws the core and runs ``tuning``, ``startup``, ``whole``, ``comparator``, ``comparator_polarity`` and ``hold`` at every crossing, each as ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``. At most ``CORES`` ngspice processes run at once (3 by default). ``whole`` counts as three and ``tuning`` as two, so no more than three benches run at a time. Each bench's output goes to ``build/crossings/logs/BENCH.CROSSING.log`` and its run folder to ``build/crossings/runs/``.

The script writes ``build/crossings/table.md``, with every figure that a row of ``signoff/quadrupler.toml`` holds, at each crossing, and the verdict that ``signoff sim`` printed for that row. A row that the sign-off configuration holds at tt alone (power, lock_typ) is still judged at the crossing, and the table says so. With ``--samples 0`` the comparator runs once without mismatch, so ``offset_mv`` is the nominal offset and the sigma row is not judged. The table also lists ``whole.headroom_min_v``, which the design holds at 75 mV or more.

To rerun one case and rewrite the table, for example:

.. code-block:: sh

   python3 benches/crossings.py --bench whole --crossing cross_fast_mos

``--table`` rewrites the table from the logs that are there and runs nothing.

Results
-------

Every row holds at every crossing, and every HBT keeps at least 101 mV beyond the 0.25 V saturation rule (``whole.headroom_min_v``), so the 75 mV that the design aims at holds as well.

The table comes from one ``make crossings`` on 2026-12-21, view: the extracted core with the buffer, detector and comparator as schematics. The circuit is that of commit ba5429d (four pair devices a side with MIM-coupled bases, 1.3 mA tail). ``whole`` and ``tuning`` ran the benches of that commit. ``startup``, ``comparator`` and ``hold`` ran after the bench changes of commit b50a7ae were merged (free-running runs of 6 ns, the comparator deck at reltol 2e-4), which move no figure by more than 0.05 dB, 0.1% or 0.001 mV. The start-up at ``cross_fast_mos`` ran on the drawing of commit b91394b, which differs from ba5429d only by a 0.05 um longer Metal2 stub on one doubler resistor. The runs took about 64 minutes on three cores, with another sign-off job running beside them for most of that time. The table predates commit 2bb6c4b, after which ``tuning`` and ``startup`` simulate the RF path without the idle comparator (the same figures to the printed digits at tt), the comparator's trip points come from a successive-approximation search, and its polarity check is the deck ``comparator_polarity``. At the time of the table the polarity check was part of ``comparator``, so its row below comes from that deck. The crossings were not run again with the new benches. The comparator itself changed after the table too: its two shift steps were made unequal (a fall threshold of 16.3 to 18.1 mV and a rise threshold of 3.3 to 4.4 mV at the corners), so the table's comparator rows describe the earlier symmetric threshold and were not rerun at the crossings.

Values are as the benches print them. The power and lock_typ rows hold tt alone in sign-off and are shown for reference. With ``--samples 0`` the comparator runs once without mismatch, so its offset is the nominal one.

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
     - lock_all (min 3)
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
   * - ``whole.pout_28_dbm``
     - pout_28 (min -3)
     - -0.97291 dBm
     - -0.30801 dBm
     - 0.88359 dBm
     - 0.47897 dBm
     - -2.1694 dBm
   * - ``whole.pout_30_dbm``
     - pout_30 (min -3)
     - -0.38674 dBm
     - 0.51765 dBm
     - 1.6259 dBm
     - 1.0343 dBm
     - -1.3172 dBm
   * - ``whole.power_mw``
     - power (max 50)
     - 24.735 mW
     - 31.302 mW
     - 37.673 mW
     - 20.963 mW
     - 38.722 mW
   * - ``whole.locked_count``
     - lock_typ (min 3)
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
   * - ``whole.soa_violations``
     - soa (max 0)
     - 0 violations
     - 0 violations
     - 0 violations
     - 0 violations
     - 0 violations
   * - ``whole.headroom_min_v``
     - hbt_headroom (min 0)
     - 0.11886 V
     - 0.11668 V
     - 0.10935 V
     - 0.11271 V
     - 0.10078 V
   * - ``tuning.max_step_mhz``
     - step (max 125)
     - 106.35 MHz
     - 97.116 MHz
     - 96.638 MHz
     - 95.49 MHz
     - 107.73 MHz
   * - ``tuning.f_top_ghz``
     - tuning_top (min 30)
     - 30.349 GHz
     - 32.319 GHz
     - 32.332 GHz
     - 32.397 GHz
     - 30.278 GHz
   * - ``tuning.f_bottom_ghz``
     - tuning_bottom (max 28)
     - 25.396 GHz
     - 27.601 GHz
     - 27.621 GHz
     - 27.748 GHz
     - 25.247 GHz
   * - ``startup.settle_ns``
     - startup (max 20)
     - 10.5 ns
     - 7 ns
     - 7.25 ns
     - 8.75 ns
     - 10.25 ns
   * - ``comparator.offset_mv``
     - comparator_offset (max 3)
     - 0.14575 mV (one run, no mismatch)
     - 0.37255 mV (one run, no mismatch)
     - 0.3878 mV (one run, no mismatch)
     - -0.03205 mV (one run, no mismatch)
     - 0.082025 mV (one run, no mismatch)
   * - ``comparator.polarity_errors``
     - comparator_polarity (max 0)
     - 0 decisions
     - 0 decisions
     - 0 decisions
     - 0 decisions
     - 0 decisions
   * - ``comparator.threshold_mv``
     - comparator_threshold (min 5 max 10)
     - 6.7336 mV
     - 6.3224 mV
     - 6.2806 mV
     - 6.7678 mV
     - 6.7187 mV
   * - ``hold.droop_mv``
     - hold_droop (max 1)
     - -0.0005 mV
     - -0.2079 mV
     - -0.1965 mV
     - -0.0005 mV
     - -0.1642 mV

The lowest output power is -2.17 dBm at 28 GHz at ``cross_fast_mos``, where slow HBTs in the heat give the buffer its least gain, and the code-0 frequency there (30.28 GHz) is the closest to its row. The highest code-63 frequency is 27.75 GHz at ``cross_slow_mos``.

Output stage
~~~~~~~~~~~~

The buffer was matched to 50 ohm after the table above was made, with a coil at its base in place of its bias resistor. ``whole`` then ran again at the five crossings and at two more, ``cross_slow_hot`` and ``cross_fast_mos_low``, which put slow HBTs in the heat at the lowest supply (``python3 benches/crossings.py --bench whole`` on commit 80fd521, 5 minutes on six cores, view: the extracted core with the buffer, detector and comparator as schematics). The other benches were not run again at the crossings for this change, which touches only the output stage.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - ``cross_slow_cold``
     - ``cross_fast_hot_low``
     - ``cross_fast_hot_split``
     - ``cross_slow_mos``
     - ``cross_fast_mos``
     - ``cross_slow_hot``
     - ``cross_fast_mos_low``
   * - ``whole.locked_count``
     - lock_all (min 3)
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
     - 3 frequencies
   * - ``whole.pout_28_dbm``
     - pout_28 (min -3)
     - 1.1348 dBm
     - 1.0917 dBm
     - 2.2582 dBm
     - 0.013531 dBm
     - -1.5113 dBm
     - -3.4122 dBm (missed)
     - -2.9734 dBm
   * - ``whole.pout_30_dbm``
     - pout_30 (min -3)
     - 2.0556 dBm
     - 2.2605 dBm
     - 3.5516 dBm
     - 3.1521 dBm
     - -0.94415 dBm
     - -2.8428 dBm
     - -2.5648 dBm
   * - ``whole.out_return_loss_db``
     - output_return_loss (min 10)
     - 21.561 dB
     - 20.23 dB
     - 20.709 dB
     - 18.983 dB
     - 20.849 dB
     - 21.024 dB
     - 20.956 dB
   * - ``whole.soa_violations``
     - soa (max 0)
     - 0 violations
     - 0 violations
     - 0 violations
     - 0 violations
     - 0 violations
     - 0 violations
     - 0 violations
   * - ``whole.headroom_min_v``
     - hbt_headroom (min 0)
     - 0.10949 V
     - 0.12405 V
     - 0.095873 V
     - 0.072972 V
     - 0.12959 V
     - 0.080256 V
     - 0.13599 V
   * - ``whole.power_mw``
     - power (max 50)
     - 26.809 mW
     - 33.474 mW
     - 40.606 mW
     - 24.906 mW
     - 39.611 mW
     - 31.078 mW
     - 33.133 mW

The output at 28 GHz misses -3 dBm at ``cross_slow_hot`` (-3.41 dBm), where the buffer's HBTs are slowest, and holds it with 0.03 dB to spare at ``cross_fast_mos_low``. The item ``crossing_slow_hot`` on the pending list keeps the miss, and the design notes give its cause and the attempts. The return loss is at least 19.0 dB at every crossing, and every HBT keeps at least 73 mV beyond the saturation rule, the least being the buffer's cascode at ``cross_slow_mos``, 2 mV under the 75 mV that the design aims at.

History
-------

A first pass of these crossings ran on the schematic, before the drawn core, with the oscillator pair two devices a side and DC-coupled. It found the output power at ``cross_fast_mos`` (-3.24 dBm), the buffer's cascode 13 mV beyond the saturation rule at ``cross_slow_mos``, code 63 at 28.014 GHz at ``cross_slow_mos``, the detector replica at 55 to 74 mV, and a buffer bias reference that followed the HBT corner. The design notes keep the causes and fixes of the buffer and detector findings, and the bank's fixed MIM has been retuned since.
