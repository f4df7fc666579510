# Injection-locked frequency quadrupler on IHP SG13G2

This IP turns a 7.0 to 7.5 GHz differential reference into a locked 28 to 30 GHz clock into 50 ohm, for the transmit clock of an optical-link chip. A Gilbert-cell squarer doubles the reference and injects its differential 14 to 15 GHz current across the tank of a cross-coupled npn13G2 LC oscillator. The oscillator locks to it, and the push-push second harmonic at the pair's common emitter node drives a cascode buffer matched to 50 ohm. A 6-bit switched MIM bank places the free-running frequency inside the lock range, and an amplitude detector with a comparator lets calibration logic find the bank code nearest the lock centre at power-up.

```
ref_p/ref_n --[100 ohm term, MIM coupling]--> doubler --(2f current)--+--> tank_p/tank_n
                                                                      |      |   |   |
                                  tank coil (model, Q=10) ------------+      |   |   +--> detector --> det --> comparator --> decision
                                  cap_bank <-- code0..code5 -----------------+   |
                                  vco_core (cross-coupled pair, MOS tail) <------+
                                      | emit (2f, push-push)
                                  buffer (cascode) --> match coil (model, Q=10) --> out (50 ohm)
```

The oscillator core (pair, bank and doubler) is drawn in Magic and simulated extracted. The calibration logic and the real-number model are not built yet, so the bank code and the comparator's controls come from the bench. Every open item stands in `signoff/pending`, which CI prints.

## Results

Every figure below comes from the schematic (transistors with estimated wire loads, no layout) in the sign-off run of commit b6cb1d6 (`signoff run signoff/quadrupler.toml`, SIGNOFF OPEN), at the corners tt (1.50 V, 1.20 V, 27 C), slow_cold (ss, wcs passives and HBTs, 1.43 V, 1.14 V, -20 C) and fast_hot (ff, bcs, 1.58 V, 1.26 V, 100 C). No figure comes from an extracted layout or from the model yet.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| locked at 7.0, 7.25 and 7.5 GHz (whole circuit) | 3 | 3 | 3 | 3 | `whole` |
| lock at both edges of the 250 MHz window, 7.0 GHz code | 2 edges | 2 | 2 | 2 | `lock_window` |
| tank phase at the window edges (90 degrees at the lock edge) | | +21.6 / -22.5 deg | +18.6 / -19.7 deg | +24.0 / -24.0 deg | `lock_window` |
| output power at 28 GHz | at least -3 dBm | +0.69 dBm | -1.44 dBm | +1.58 dBm | `whole` |
| output power at 30 GHz | at least -3 dBm | +0.71 dBm | -1.13 dBm | +1.35 dBm | `whole` |
| 7 GHz tone below the carrier | 25 dBc typical, 20 over mismatch | 115 dBc, worst of 8 samples 76 dBc | | | `spurs` |
| 14 GHz tone below the carrier | 25 dBc typical, 20 over mismatch | 34.1 dBc, worst of 8 samples 23.1 dBc | | | `spurs` |
| power, both supplies, locked at 7.25 GHz | at most 50 mW | 24.0 mW | 22.0 mW | 24.7 mW | `whole` |
| ratings exceeded in the locked runs | 0 | 0 | 0 | 0 | `whole` |
| smallest HBT headroom margin (Vce less 0.25 V where the base-collector junction is forward biased) | | 0.126 V | 0.134 V | 0.025 V | `whole` |
| reference amplitude at the pins | 0.3 V peak differential | 0.298 V | 0.310 V | 0.285 V | `whole` |
| free-running output at code 0 | at least 30.0 GHz (own row) | 31.39 GHz | 30.17 GHz | 32.72 GHz | `tuning` |
| free-running output at code 63 | at most 28.0 GHz (own row) | 26.41 GHz | 25.15 GHz | 27.83 GHz | `tuning` |
| largest step between adjacent codes | at most 125 MHz | 100.5 MHz | 102.3 MHz | 97.6 MHz | `tuning` |
| start-up to 90% of the final swing, code 63 | at most 20 ns | 3.23 ns | 3.88 ns | 2.93 ns | `startup` |
| comparator offset sigma, 30 mismatch samples | at most 3 mV | 2.07 mV | | | `comparator` |
| comparator decisions wrong at plus and minus 20 mV, both swap values | 0 (own row) | 0 | | | `comparator` |
| hold droop at det 0.8 V, vdd 1.14 V, 400 ns | at most 1 mV (own row) | 0.015 mV | 0.003 mV | -0.015 mV | `hold` |

The lock-window, spur and power rows of the specification hold the extracted core and the whole circuit as transistors. The core is not drawn yet, so those figures are the schematic's. The calibration, model agreement, logic and flow rows have no bench yet and stand on the pending list, as do the stretch rows (phase noise and the 500 MHz window).

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of `signoff/quadrupler.toml` (the specification's rows are the locked copy `signoff/quadrupler.limits.toml`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands on the pending list. The project writes no check of its own in place of the command. It writes the benches and the measurements that they print.

## Set-up

You need ngspice 45, xschem 3.4, Magic 8.3, Netgen 1.5, KLayout 0.30 with its Python module (`$PYTHON_EXE`), the `signoff` command, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, GNU make, and Python 3 with numpy and pytest. `.ci/run` installs the Python packages and any missing Debian tools, and fails if a tool that no registry serves is missing.

| command | what it does |
|---|---|
| `make lock` | netlists the schematics, draws the core and runs the whole circuit locked at 7.25 GHz at the typical corner, printing the code, lock, frequency, output power, power, ratings and headroom |
| `make test` | runs the measurement tests, then `signoff run signoff/core.toml` and `signoff run signoff/quadrupler.toml` |
| `make netlists` | writes `build/netlist/CELL.spice` from each schematic |
| `make layout` | draws the core into `build/layout/core.gds` with `layout/core.tcl` |
| `make core-png` | renders the drawn core into `doc/core.png`, which is committed as generated |
| `make crossings` | runs the shortest benches at the corner crossings, outside CI (`doc/crossings.rst`) |
| `bash .ci/run` | what CI runs: installs, prints the pending list, runs `make test` |

## Blocks

| block | file | ports |
|---|---|---|
| `vco_core` | `xschem/vco_core.sch` | tank_p tank_n emit ib_vco vss |
| `cap_bank` | `xschem/cap_bank.sch` | tank_p tank_n code0 code1 code2 code3 code4 code5 vdd vss |
| `doubler` | `xschem/doubler.sch` | ref_p ref_n tank_p tank_n ib_dbl vcc vss |
| `buffer` | `xschem/buffer.sch` | emit out_int out ib_buf vcc vss |
| `detector` | `xschem/detector.sch` | tank_p tank_n det ib_det vcc vss |
| `comparator` | `xschem/comparator.sch` | det sample strobe swap shift decision vdd vss |
| `core` | `spice/core.spice`, drawn by `layout/core.tcl` | vco_core, cap_bank and doubler on one tank |
| `quadrupler` | `spice/quadrupler.spice` | the whole circuit with both coils; the core comes from the bench's cells |
| coils | `spice/coils.spice` | tank coil (450 pH differential, halves coupled with k = 0.5) and match coil, Q of 10 |

The RF blocks run from `vcc` (1.43 to 1.58 V) and the comparator and bank drivers from `vdd` (1.14 to 1.26 V). Each `ib_*` pin takes 100 uA from the bench. The reference comes from a 100 ohm differential source with a 0.6 V peak EMF, so 0.3 V peak differential stands at `ref_p`/`ref_n`.

## Benches

| bench | kind | what it prints |
|---|---|---|
| `tuning` | command | f_top_ghz and f_bottom_ghz (free-running output at codes 0 and 63, by transient) and max_step_mhz (small-signal resonance of all 64 codes, scaled onto those transients) |
| `startup` | deck | settle_ns: the end of the last 0.25 ns window whose peak tank swing stays under 90% of the final swing, at code 63 after a 1 ns supply ramp and a 10 uA 10 ps kick |
| `core_startup` | deck (`signoff/core.toml`) | settle_ns as `startup`, for the drawn core alone with its tank coil, loaded by the buffer and the detector |
| `lock_window` | command | edges_locked at (f2 - 125 MHz) / 4 and (f2 + 125 MHz) / 4 for the 7.0 GHz code, and the source of the core netlist |
| `whole` | command | locked_count at 7.0, 7.25 and 7.5 GHz, pout_28_dbm, pout_30_dbm, power_mw, soa_violations, headroom_min_v and ref_pin_v |
| `spurs` | command | ref_dbc and second_dbc: the 7 and 14 GHz tones below the 28 GHz carrier at 7.0 GHz, and the source of the core netlist |
| `comparator` | deck | offset_mv and threshold_mv from one ramp of det through the detector with strobes at shift low and high, and the decisions at plus and minus 20 mV under both values of swap and shift |
| `comparator_range` | deck | range_errors: decisions 20 mV either side of the highest det, with vdd at 1.14 V |
| `hold` | deck | droop_mv: the held sample at the highest det with vdd at 1.14 V over a 400 ns dwell |
| `lock` | command | the whole circuit at 7.25 GHz alone, for `make lock` |

A code is the one whose free-running second harmonic lies nearest four times the reference. Lock is declared when the output's mean frequency over the last 10 ns equals four times the reference within 2 MHz and its phase against the reference moves by less than 10 degrees between the halves of that window. Locked runs last 14 ns and free-running ones 10 ns, at a 1 ps step. The measurements live in `measure/` and are tested in `tests/` against signals with known answers.

The command benches list `core` among their cells, so they simulate Magic's extraction of the drawn core (capacitance only). `lock_window` and `spurs` hold rows on the extracted core: they read the core's definition in their netlist, print where it came from, and stop if it is not the extraction.

## Drawn core

`layout/core.tcl` draws `core` in Magic, 139 um by 370 um. The tank coil stays outside, so tank_p, tank_n and vcc leave the cell at the coil edge, with the oscillator pair next to it. The cell is mirror-symmetric about the tank axis. The pair is four npn13G2 on a common centroid, two a side, because the kit draws an HBT's area mismatch once an instance. The bank's six groups lie in runs of rows below the pair, each unit a MIM to tank_p and its mirror to tank_n, with one switch a group on the axis. The doubler's quad is a cross-quad at the far end, with the reference entering at the bottom edge.

The unit MIMs of the small groups are wider than those of group 5 (2.37, 2.10, 2.03, 2.00 and 1.92 um against 1.9 um, all 1.9 um tall), because every group's switch nodes carry about 4 fF that does not scale with the group. Without the trim the steps at codes 15 and 31 were 186 and 191 MHz.

![Drawn core](doc/core.png)

## Bench times

The sign-off run of commit b6cb1d6 took 24 minutes for the specification table and 3 minutes for the planted fault, on this machine's 8 cores with no other load (`signoff run` runs benches side by side, and each command bench runs up to three ngspice processes of one thread each). The times below are wall times of single runs inside that crowded run, so a run alone is shorter: a 30 ns locked transient of the whole circuit at a 0.5 ps step took about 50 s alone on one core. A machine with 2 cores needs about four times as long, which is near the 2-hour limit of CI.

| bench | runs a sign-off | wall time of one run |
|---|---|---|
| `lock_window` | 3 corners | 11 to 12 min (sweep, 1 or 2 free-running and 3 locked transients) |
| `whole` | 3 corners | 9 to 10 min (sweep, listing, 1 free-running and 3 locked transients with ratings) |
| `spurs` | tt and 8 mismatch samples | 6.5 to 11 min (sweep, 1 or 2 free-running and 1 locked transient) |
| `startup` | 3 corners | 3.5 min (30 ns at 0.5 ps; now 20 ns) |
| `tuning` | 3 corners | 2.7 to 2.9 min (64-code small-signal sweep and 2 free-running transients) |
| `comparator` | 3 corners and 30 mismatch samples | 50 s to 1.5 min |
| `hold` | 3 corners | 11 to 16 s |

After that run the small-signal sweep went from 701 to 301 points and the start-up transient from 30 to 20 ns. In the run of `bash .ci/run` on a clean clone of commit 1b8cbd6, with an empty HOME, the table took 20 minutes, the planted fault 3 minutes and the whole script 22.5 minutes, and no figure of the table above moved by more than 0.02 MHz or 0.1 ps.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and the project's xschemrc |
| `spice/` | the SPICE levels above the leaves and the coil models |
| `layout/` | the core's Magic script, the rppd marker fix and the PNG renderer |
| `benches/` | sign-off benches (decks and command benches), the crossings' configuration and runner, and `blocks/`, the block benches used while designing |
| `measure/` | lock, tone, resonance, rating and netlist-source measurements |
| `tests/` | tests of the measurements, their cases and the planted faults |
| `signoff/` | both configurations, the locked rows and the pending list |
| `doc/` | design review, design notes, the crossing runs and the core's picture |
