# Injection-locked frequency quadrupler on IHP SG13G2

This IP turns a 7.0 to 7.5 GHz differential reference into a locked 28 to 30 GHz clock into 50 ohm, for the transmit clock of an optical-link chip. A Gilbert-cell squarer doubles the reference and injects its differential 14 to 15 GHz current across the tank of a cross-coupled npn13G2 LC oscillator. The oscillator locks to it, and the push-push second harmonic at the pair's common emitter node drives a cascode buffer matched to 50 ohm. A 6-bit switched MIM bank places the free-running frequency inside the lock range, and an amplitude detector with a comparator lets calibration logic find the bank code nearest the lock centre at power-up.

```
ref_p/ref_n --[100 ohm term, MIM coupling]--> doubler --(2f current)--+--> tank_p/tank_n
                                                                      |      |   |   |
                                  tank coil (model, Q=10) ------------+      |   |   +--> detector --> det --> comparator --> decision --> cal_logic
                                  cap_bank <-- code0..code5 from cal_logic --+   |
                                  vco_core (cross-coupled pair, MOS tail) <------+
                                      | emit (2f, push-push)
                                  buffer (cascode, base coil) --> match coil (model, Q=10) --> out (50 ohm)
```

The oscillator core (pair, bank and doubler) is drawn in Magic and simulated extracted. The calibration logic (`rtl/cal_logic.sv`) is synthesisable SystemVerilog that goes through the kit's stock OpenROAD flow, and a real-number SystemVerilog model of the analog part (`model/quadrupler_model.sv`), with its parameters from block runs at each corner, shows that calibration ends locked. The datasheet is `doc/datasheet.rst`. Every open item stands in `signoff/pending`, which CI prints.

## Results

Every figure below comes from the run of `bash .ci/run` on a clean clone of commit e5ffd45 with an empty HOME (`signoff run signoff/core.toml` and `signoff run signoff/quadrupler.toml`, both SIGNOFF PASS), but for the comparator's and the hold's rows, which come from the same run on commit d00ebd5 (both SIGNOFF PASS), at the corners tt (1.50 V, 1.20 V, 27 C), slow_cold (ss, wcs passives and HBTs, 1.43 V, 1.14 V, -20 C) and fast_hot (ff, bcs, 1.58 V, 1.26 V, 100 C). The view column says what was simulated: the extracted core means Magic's extraction of the drawn core (capacitance only) with the buffer, detector and comparator as schematics. The benches of the RF path leave out the idle comparator (see Benches). The model means the real-number model with its parameters from block runs of the extracted core at the same corner, and the logic means its RTL or its routed standard cells. The split bench runs the schematic core with the drawn rails' segment inductances between its blocks, since the extraction has none; its figure of 58.4 dB is the measurement's floor.

| row | limit | tt | slow_cold | fast_hot | view | bench |
|---|---|---|---|---|---|---|
| locked at 7.0, 7.25 and 7.5 GHz (whole circuit) | 3 | 3 | 3 | 3 | extracted core | `whole` |
| lock at both edges of the 250 MHz window, 7.0 GHz code | 2 edges | 2 | 2 | 2 | extracted core | `lock_window` |
| output power at 28 GHz | at least -3 dBm | +2.46 dBm | +1.19 dBm | +2.56 dBm | extracted core | `whole` |
| output power at 30 GHz | at least -3 dBm | +3.36 dBm | +1.94 dBm | +3.70 dBm | extracted core | `whole` |
| output return loss, 28 to 30 GHz, small-signal | at least 10 dB (own row) | 24.8 dB | 21.4 dB | 20.7 dB | extracted core | `whole` |
| reference input return loss, 7.0 to 7.5 GHz, small-signal | none set | 18.9 dB | 17.9 dB | 18.8 dB | extracted core | `whole` |
| output stage stability, smallest mu between 50 ohm ports over 1 to 100 GHz | at least 1 (own row) | 1.0002 (K at least 6.12) | 1.0002 (6.15) | 1.0002 (6.28) | schematic | `buffer_stability` |
| 7 GHz tone below the carrier | 25 dBc typical, 20 over mismatch | 96.1 dBc, worst of 8 samples 86.4 dBc (sample 1) | | | extracted core | `spurs` |
| 14 GHz tone below the carrier | 25 dBc typical, 20 over mismatch | 53.1 dBc, worst of 8 samples 48.7 dBc (sample 7; the others up to 56.4 dBc) | | | extracted core | `spurs` |
| power, both supplies, locked at 7.25 GHz | at most 50 mW at tt | 33.5 mW | | | extracted core | `whole` |
| ratings exceeded in the locked runs | 0 | 0 | 0 | 0 | extracted core | `whole` |
| smallest HBT margin beyond the saturation rule | at least 0 V (own row), 75 mV by design | 0.123 V | 0.110 V | 0.091 V | extracted core | `whole` |
| reference amplitude at the pins | 0.3 V peak differential | 0.297 V | 0.309 V | 0.285 V | extracted core | `whole` |
| free-running output at code 0 | at least 30.0 GHz (own row) | 31.85 GHz | 30.86 GHz | 32.91 GHz | extracted core | `tuning` |
| free-running output at code 63 | at most 28.0 GHz (own row) | 26.38 GHz | 25.33 GHz | 27.56 GHz | extracted core | `tuning` |
| largest step between adjacent codes | at most 125 MHz | 117.4 MHz | 121.3 MHz | 114.5 MHz | extracted core | `tuning` |
| strongest output tone that is no harmonic of the oscillation, free-running at codes 0 and 63, rails split between pair, bank and doubler | at least 30 dB (own row) | 58.4 dB | 58.4 dB | 58.4 dB | schematic core with the drawn rails | `split` |
| start-up of the RF path to 90% of the final swing, code 63 | at most 20 ns | 8.25 ns | 12.25 ns | 6.25 ns | extracted core | `startup` |
| start-up of the drawn core alone, code 63 | at most 20 ns | 8.50 ns | 12.75 ns | 6.25 ns | extracted core | `core_startup` |
| comparator offset sigma, 30 mismatch samples | at most 3 mV | 0.72 mV | | | schematic | `comparator` |
| comparator offset sigma in the calibration logic's own sequence, det 0.28 V, 60 mismatch samples | at most 3 mV | | | 2.37 mV | schematic | `comparator_sequence` |
| comparator fall threshold | 15 to 25 mV (own row) | 17.41 mV | 16.27 mV | 18.05 mV | schematic | `comparator` |
| comparator rise threshold | 2 to 6 mV (own row) | 3.36 mV | 3.47 mV | 4.43 mV | schematic | `comparator` |
| comparator decisions wrong at plus and minus 20 mV, both swap and shift values | 0 (own row) | 0 | 0 | 0 | schematic | `comparator_polarity` |
| comparator decisions wrong at the top of det's range, vdd 1.14 V | 0 (own row) | 0 | 0 | 0 | schematic | `comparator_range` |
| hold droop at the highest det, vdd 1.14 V, 400 ns | at most 1 mV (own row) | 0.0001 mV | -0.0002 mV | -0.175 mV | schematic | `hold` |
| core DRC errors and LVS | 0 and a match | 0, match | | | layout | `signoff/core.toml` |
| calibration ends locked at 7.0, 7.25 and 7.5 GHz with plus and minus 9 mV of offset | 6 | 6 | 6 | 6 | model | `calibration` |
| calibration review cases ending locked | none set | 35 of 35 | 35 of 35 | 35 of 35 | model | `calibration` |
| detector gain, per volt of differential tank amplitude | at least 0.37 at tt (own row) | 0.422 | 0.428 | 0.384 | schematic | `calibration` |
| model lock range against the transistors at the 7.25 GHz code | within 20% | 11.8% (model 277.5 MHz, transistors 314.5 MHz at the reference) | | | model, extracted core | `model_agreement` |
| transistor lock window at the output, 7.25 GHz code (stretch) | at least 500 MHz | 1258 MHz | | | extracted core | `model_agreement` |
| output phase noise at 1 MHz over the reference's (stretch), an estimate for a reference of -140 dBc/Hz | at most 13 dB | 12.28 dB | 12.26 dB | 12.33 dB | model, .noise of the doubler | `phase_noise` |
| calibrated cases locked at every instant of a drift over -20 to 100 C and both supply ranges, code held, within the specification's offset | all (own row) | 176 of 176, smallest margin 0.611 | 176 of 176, 0.374 | 176 of 176, 0.488 | model | `drift` |
| calibrated cases that lose lock during the drift, review cases beyond 3 sigma included | 0 (own row) | 0 | 0 | 0 | model | `drift` |
| the two cases of smallest drift margin locked on the transistors, 10 ns at the state of that margin | 2 (own row) | 2 | 2 | 2 | extracted core | `drift` |
| logic bench failures, and unknown outputs after reset | 0 and 0 | 0 and 0 | | | logic and model | `logic` |
| calibration logic routed: violations, worst setup and hold slack (slow and fast, 5% derate) | 0, at least 0 ns, at least 0 ns | 0, 6.11 ns, 0.098 ns | | | logic | `flow` |

Every row of the specification is met at every corner it names. The comparator offset in the calibration logic's own sequence, over mismatch samples 1 to 90 at each sign-off corner's lowest and highest det, is 0.98 to 2.60 mV, the largest at fast_hot with det at 0.28 V (`make comparator-offset` on the circuit of commit 3ab58c8; datasheet, Performance); three of its 540 runs stop on a time step too small and stand on the pending list. Both stretch rows are met: the lock window, and the phase-noise estimate, which assumes a reference of -140 dBc/Hz at 1 MHz and would reach 13 dB for a reference cleaner than about -146 dBc/Hz. The transistor rows also hold at the seven corner crossings of `doc/crossings.rst` (`make crossings` on commit 565d1da), but for the output power at `cross_slow_hot`, slow HBTs in the heat at 1.43 V: -3.36 dBm at 28 GHz and -3.05 dBm at 30 GHz against -3 dBm, which stand on the pending list. With an ideal 100 uA into each `ib_*` pin in place of the benches' source, the output power at `cross_fast_mos_low` fails as well. Every review case of the calibration bench ends locked. Of the drift bench's review cases beyond 3 sigma of offset, one ends unlocked at calibration itself: 7.25 GHz with an offset of minus the fall threshold (16.4 mV) at fast_hot's process, 100 C and the lowest supplies. It is a listed miss. The four planted faults are caught: the open cross-coupling wire of the drawn core by LVS; the comparator pair at minimum size by `comparator_offset`, in whose 30 samples 24 searches find no trip point; the detector's sink at the inverted ratio by `detector_gain` (0.279 against at least 0.37); and the exchanged rise and fall of the logic by `logic_bench` (11 failures).

## Mission mode

After calibration the code holds and nothing tracks: the output stays locked while the temperature and the supplies drift within their ranges. The drift bench shows it on the model at each process corner for 176 cases (the specification's six, the review cases within 3 sigma of offset, and 7.0 to 7.5 GHz in 25 MHz steps at -9, 0 and +9 mV). The tank, its injection and Q are taken at six states of the corner's process: -20, 50 and 100 C, each with both supplies at their lowest or both at their highest. Each case is calibrated at the two states where the tank at its code runs highest and lowest, with the detector and comparator of that state, and then drifted with its code held around all six states. The smallest margin to the lock edge is 0.374 of the half-window, at slow_cold's process for 7.45 GHz with -9 mV, calibrated at 100 C with the supplies low and drifted to -20 C with them high. On the transistors that case lies 364.5 MHz from its code's free-running output, 0.625 of the half-window, and locks. Calibration at conditions other than those states was not run. The figures come from `make drift` on commit 4f2c691 (`doc/drift_results.rst`), and CI's `drift` bench gives the same on the model and runs the two worst cases of each corner on the transistors. The datasheet's section Mission mode says what you do after power-up.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of `signoff/quadrupler.toml` (the specification's rows are the locked copy `signoff/quadrupler.limits.toml`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands on the pending list. The project writes no check of its own in place of the command. It writes the benches and the measurements that they print.

## Set-up

You need ngspice 45, xschem 3.4, Magic 8.3, Netgen 1.5, KLayout 0.30 with its Python module (`$PYTHON_EXE`), Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the `signoff` command, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, GNU make, and Python 3 with numpy, pytest and PyYAML. `make plots` also needs matplotlib. `.ci/run` installs the Python packages and any missing Debian tools, and fails if a tool that no registry serves is missing.

| command | what it does |
|---|---|
| `make lock` | netlists the schematics, draws the core and runs the whole circuit locked at 7.25 GHz at the typical corner, printing the code, lock, frequency, output power, power, ratings and headroom |
| `make test` | runs the measurement tests, then `signoff run signoff/core.toml` and `signoff run signoff/quadrupler.toml` |
| `make netlists` | writes `build/netlist/CELL.spice` from each schematic |
| `make layout` | draws the core into `build/layout/core.gds` with `layout/core.tcl` |
| `make logic` | runs the logic bench (the calibration logic around the model) into `build/logic` |
| `make flow` | takes the calibration logic through the stock OpenROAD flow into `build/flow` and times it at the slow and fast corners |
| `make plots` | runs the benches behind the datasheet's curves and plots them into `doc/` |
| `make core-png` | renders the drawn core into `doc/core.png`, which is committed as generated |
| `make crossings` | runs the shortest benches at the corner crossings, outside CI (`doc/crossings.rst`) |
| `make drift` | runs the drift bench at every corner with its six worst cases on the transistors, and writes `doc/drift_results.rst` |
| `make comparator-offset` | runs `comparator_sequence` over mismatch samples 1 to 90 at every sign-off corner at its lowest and highest det that calibration compares, outside CI (about an hour on 8 cores), and writes `doc/comparator_offset_results.rst` |
| `bash .ci/run` | what CI runs: installs, prints the pending list, runs `make test` |

## Blocks

| block | file | ports |
|---|---|---|
| `vco_core` | `xschem/vco_core.sch` | tank_p tank_n emit ib_vco vcc vss |
| `cap_bank` | `xschem/cap_bank.sch` | tank_p tank_n code0 code1 code2 code3 code4 code5 vdd vss |
| `doubler` | `xschem/doubler.sch` | ref_p ref_n tank_p tank_n ib_dbl vcc vss |
| `buffer` | `xschem/buffer.sch` | emit out_int out base bias_hbt ib_buf vcc vss |
| `detector` | `xschem/detector.sch` | tank_p tank_n det ib_det vcc vss |
| `comparator` | `xschem/comparator.sch` | det sample strobe swap shift decision vdd vss |
| `core` | `spice/core.spice`, drawn by `layout/core.tcl` | vco_core, cap_bank and doubler on one tank |
| `output` | `spice/output.spice` | the buffer with its base coil and match coil: emit out ib_buf vcc vss |
| `rf_path` | `spice/rf_path.spice` | core, tank coil, detector and output stage: the whole circuit but the comparator, with det as a port; the core comes from the bench's cells |
| `quadrupler` | `spice/quadrupler.spice` | the whole circuit: `rf_path` and the comparator on det |
| `cal_logic` | `rtl/cal_logic.sv` | clk rst_n start decision code[5:0] sample strobe swap shift done no_peak |
| `quadrupler_model` | `model/quadrupler_model.sv` | code[5:0] sample strobe swap shift decision, with its parameters from a file named by `+model=` |
| coils | `spice/coils.spice` | tank spiral (418 pH differential, halves coupled with k = 0.5, Q of 10 at 14.5 GHz), the tank coil (the spiral with the core's rails, 20 pH a side, in series) and the buffer's coils (140 pH at the base, 290 pH match coil, Q of 10 at 29 GHz) |

The RF blocks run from `vcc` (1.43 to 1.58 V) and the comparator and bank drivers from `vdd` (1.14 to 1.26 V). Each `ib_*` pin takes a 100 uA source with 100 kohm from `vcc` in parallel, as in every bench of the RF path and every block run of the model. The figures hold for this source, which puts more than 100 uA into the pin. The comparator and hold benches feed `ib_det` from a 100 uA source with 100 kohm to `vss` in parallel. The reference comes from a 100 ohm differential source with a 0.6 V peak EMF, so 0.3 V peak differential stands at `ref_p`/`ref_n`.

## Benches

| bench | kind | what it prints |
|---|---|---|
| `tuning` | command | f_top_ghz and f_bottom_ghz (free-running output at codes 0 and 63, by transient) and max_step_mhz (small-signal resonance of all 64 codes, scaled onto those transients) |
| `split` | command | tone_dbc: the strongest output tone that is no harmonic of the tank's oscillation, in dB under the carrier, from free-running runs of 12 ns at codes 0 and 63 of the RF path with `spice/core_split.spice` (the schematic core with the rails' segments between pair, bank and doubler) and the spiral alone, read over the last 4 ns |
| `startup` | deck | settle_ns: the end of the last 0.25 ns window whose peak tank swing stays under 90% of the final swing, at code 63 after a 1 ns supply ramp and a 10 uA 10 ps kick |
| `core_startup` | deck (`signoff/core.toml`) | settle_ns as `startup`, for the drawn core alone with its tank coil, loaded by the buffer and the detector |
| `lock_window` | command | edges_locked at (f2 - 125 MHz) / 4 and (f2 + 125 MHz) / 4 for the 7.0 GHz code, and the source of the core netlist |
| `whole` | command | locked_count at 7.0, 7.25 and 7.5 GHz, pout_28_dbm, pout_30_dbm, power_mw, soa_violations, headroom_min_v and ref_pin_v; out_return_loss_db over 28 to 30 GHz and ref_return_loss_db over 7.0 to 7.5 GHz, small-signal on the RF path with the oscillator quiet at code 32, with the curves for the datasheet |
| `buffer_stability` | command | mu_min, the smaller of Edwards and Sinsky's load and source mu of the output stage between 50 ohm ports at emit and out over 1 to 100 GHz, k_min (Rollett) and s12_max_db |
| `spurs` | command | ref_dbc and second_dbc: the 7 and 14 GHz tones below the 28 GHz carrier at 7.0 GHz, and the source of the core netlist |
| `comparator` | deck | offset_mv, threshold_fall_mv and threshold_rise_mv: det moved through the detector by a successive-approximation search of six strobes for each of three trip points (shift low under both values of swap, and shift high), each after its own sample |
| `comparator_sequence` | deck | offset_mv in the calibration logic's own sequence at 100 MHz, with det held at `det_v` through the detector: each trial samples det for four clocks, steps it a clock later, dwells 64 clocks and strobes four times three clocks apart; two searches of six trials find the trip points of the third and fourth strobes (shift low, swap low and high) to within 1 mV, and the offset is half their difference. The row `comparator_offset_fast_hot` runs it at fast_hot over 60 mismatch samples with det at 0.28 V, the lowest det that calibration compares there; `make comparator-offset` runs it over 90 samples at every sign-off corner at that corner's lowest and highest det |
| `comparator_polarity` | deck | polarity_errors: decisions at det 20 mV above and below the held sample, under both values of swap and shift |
| `comparator_range` | deck | range_errors: decisions 20 mV either side of the highest det, with vdd at 1.14 V |
| `hold` | deck | droop_mv: the held sample at the highest det with vdd at 1.14 V over a 400 ns dwell |
| `lock` | command | the whole circuit at 7.25 GHz alone, for `make lock` |
| `calibration` | command | the model's parameters from block runs of the RF path, the detector and the comparator at the corner (the swap edges' pull on the held sample among them), then the model calibrated with the logic in Icarus: locked_cases (7.0, 7.25 and 7.5 GHz at plus and minus 9 mV of offset), each case's bump and end codes, and the review cases (zero and small offsets, minus each threshold, 7.40 to 7.50 GHz, the reference stepped across one code spacing) with review_locked |
| `model_agreement` | command, tt | the model's lock edges at the 7.25 GHz code, bisected by runs of the model, against a transistor search of the RF path with 30 ns probes run side by side: lock_range_error_pct and window_mhz |
| `drift` | command | first Vbe of an npn13G2 under the corner's header and under state headers with another temperature (vbe_slope_mv_per_c), which shows each state's own temperature simulated; the tank at -20, 50 and 100 C with both supplies low or high (the corner's process, five transients a state scaling the cold small-signal curve); every case calibrated at the states where the tank at its code runs highest and lowest and drifted with its code held around all six: cases, locked_cases, unlocked_cases, lost_cases, margin_min and the beyond-3-sigma review cases, and between_margin_min, a bound on the margin between grid references where the end code changes; then the two worst cases on the RF path at the state of their smallest margin (locked_count, and each one's offset from the code's free-running output there) |
| `logic` | command, no corners | failures of the self-checking bench of the logic around the model over twelve cases, and unknown_outputs of the reset test |
| `flow` | command, no corners | route_violations, setup_slack_ns and hold_slack_ns of the logic through the stock OpenROAD flow, timed at the slow and fast corners alone with a 5% derate |
| `phase_noise` | command | excess_db: the output's phase noise at 1 MHz over the reference's, an estimate on the linearised Adler equation with the model's parameters, the doubler's noise from .noise and Leeson's free-running noise, for a reference of -140 dBc/Hz; and reference_at_limit_dbc_hz, the reference at which it would reach 13 dB |

A code is the one whose free-running second harmonic lies nearest four times the reference. Lock is declared when the output's mean frequency over the last 10 ns equals four times the reference within 2 MHz and its phase against the reference moves by less than 10 degrees between the halves of that window. Locked runs last 14 ns, except in `spurs`, whose tones come from the last 5 ns of a 10 ns run. A free-running run lasts 6 ns and is read over its last 3 ns, and runs again for 12 ns if the halves of that window differ by more than 200 ppm. Every transient steps at 1 ps. The measurements live in `measure/` and are tested in `tests/` against signals with known answers.

`tuning`, `lock_window`, `spurs` and `startup` simulate the RF path, and `whole` takes its tuning curve and free-running run from it. The comparator does nothing in those runs while its 84 MOS halve the simulator's speed, so det is loaded there by the comparator's idle input instead (10 fF, and 1.09 pF behind 880 ohm, from a small-signal run of the comparator at tt). The locked runs of `whole` hold the whole circuit, comparator included, with its controls low.

The command benches list `core` among their cells, so they simulate Magic's extraction of the drawn core (capacitance only). `lock_window` and `spurs` hold rows on the extracted core: they read the core's definition in their netlist, print where it came from, and stop if it is not the extraction.

## Drawn core

`layout/core.tcl` draws `core` in Magic, 147 um by 208 um. The tank coil stays outside, so tank_p, tank_n and vcc leave the cell at the coil edge, with the oscillator pair next to it. The pair, the bank, the doubler and their rails are mirror-symmetric about the tank axis. The pair is eight npn13G2, four a side, in two facing rows on a common centroid, because the kit draws an HBT's area mismatch once an instance. Their bases are coupled from the opposite collectors through 10 um MIMs beside the rows and biased about 0.2 V under vcc from a divider, and the pair's emit, base and bias tracks are laid out so that each side sees the same neighbours. The bank lies right behind the pair: four unit MIMs a side in each of 20 rows, under one TopMetal1 plate a side, with one switch a group on the axis, its bias resistors upright beside it and the bit inverters west of them. The tail sits east of the bank, out of the rails' way, fed from the pair on the emit track. The doubler's quad is drawn as the same two-row array below the bank, with the reference entering at the bottom edge.

Magic extracts no inductance, so the script prints each rail segment's loop inductance and resistance from its drawn length, width and spacing (`layout/rails.tcl`): 10.1 pH from the coil to the pair, 41.8 pH from the pair to the bank's capacitance centroid and 46.9 pH on to the doubler. `spice/core_split.spice` puts those segments between the blocks of the schematic core for the `split` bench, whose row `rail_tone` catches a second oscillation of the tank. The extracted benches carry 20 pH a side in series with the 418 pH spiral, fitted to the split bench (design notes, Layout).

The unit MIMs are 2.13, 2.00, 1.95, 1.90, 1.85 and 1.84 um wide for groups 0 to 5, all 1.9 um tall, so that every group switches as much per unit as group 5 against the fixed load on its switch nodes and its bus under the rail.

![Drawn core](doc/core.png)

## Bench times

The run of `bash .ci/run` on a clean clone of commit d00ebd5, with an empty HOME and nothing beside it, took 31.0 minutes of wall time and 218.8 core-minutes of CPU (user 217.2, sys 1.6) on this machine's 8 cores with no other load (`time env HOME=$(mktemp -d) bash .ci/run`). Both configurations gave SIGNOFF PASS. This is over the aim of 30 minutes and 150 core-minutes, and stands on the pending list as `ci_time`. The bench `comparator_sequence` runs 60 transients of 12 trials at fast_hot, 67 s each in the run, where every core was busy (66.9 minutes in all, against 77.1 for the 60 transients of 14 trials at tt in the run of 7e1086f). The run of e5ffd45, before that bench, took 14.3 minutes and 88.0 core-minutes. On a machine with 2 cores the same CPU time would take about 110 minutes, near CI's limit of 120 minutes. `signoff run signoff/core.toml` took 1.5 minutes alone. The table gives, from the run folders of the run of 7e1086f (of d00ebd5 for `comparator_sequence`), the sum of the wall times of each bench's ngspice runs (each run from its deck's time to its last file's), and the wall time of the benches that run other tools. Runs shared the cores, so a run alone is shorter.

| bench | runs a sign-off | minutes |
|---|---|---|
| `comparator_sequence` | fast_hot with det at 0.28 V, 60 mismatch samples, every run 12 trials of the logic's sequence | 66.9 |
| `drift` | 3 corners, each a Vbe check, the tank at 6 states (2 small-signal sweeps, 5 free-running transients, the injected current and the loads a state), the detector and comparator at 2 to 6 states, about 180 calibrations of the model with their drift in Icarus, and 2 locked and 2 free-running transients of the RF path | 56.8 of ngspice; 12.7, 11.6 and 15.0 wall |
| `model_agreement` | tt: the model's block runs, its lock edges by short runs of the model, 12 transistor probes of 30 ns | 42.4 |
| `whole` | 3 corners, each a sweep and 1 free-running transient of the RF path, a listing, 3 locked transients of the whole circuit with ratings, and the small-signal return loss | 37.6 |
| `lock_window` | 3 corners, each a sweep, 1 or 2 free-running and 2 locked transients | 19.9 |
| `spurs` | tt and 8 mismatch samples, each a sweep, 1 free-running and 1 locked transient | 16.8 |
| `phase_noise` | 3 corners, each the model's block runs and a .noise run of the doubler | 10.8 |
| `calibration` | 3 corners, each the block runs and 41 calibrations of the model in Icarus, and tt again with the planted detector fault | 10.3 |
| `comparator` | 3 corners and 30 mismatch samples, and the 30 again with the planted fault | 9.5 |
| `startup` | 3 corners | 6.9 |
| `tuning` | 3 corners, each a 64-code sweep from code 0's operating point and 2 free-running transients | 6.2 |
| `split` | 3 corners, each 2 free-running transients of 12 ns with the rails split | 4.3 |
| `comparator_range`, `comparator_polarity`, `hold` | 3 corners each | 3.4 |
| `buffer_stability` | 3 corners, one small-signal sweep each | under 0.1 |
| `flow` | once: the stock OpenROAD flow and two timing runs | about 3.5 wall |
| `logic` | once: twelve calibrations and a reset test in Icarus, and again with the planted fault | under 0.5 wall |

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and the project's xschemrc |
| `spice/` | the SPICE levels above the leaves (core, the core with its rails split, output stage, RF path, quadrupler) and the coil models |
| `layout/` | the core's Magic script, its rail inductance estimate, the rppd marker fix and the PNG renderer |
| `rtl/` | the calibration logic |
| `model/` | the real-number model of the analog part |
| `tb/` | the SystemVerilog testbenches of the logic and the model |
| `flow/` | the OpenROAD flow's configuration, constraints and timing script |
| `benches/` | sign-off benches (decks and command benches), the model's block runs and Icarus driver, the plots, the crossings' configuration and runner, and `blocks/`, the block benches used while designing |
| `measure/` | lock, tone, spur, resonance, rating, two-port and netlist-source measurements |
| `tests/` | tests of the measurements, the rail estimate, their cases and the planted faults |
| `signoff/` | both configurations, the locked rows and the pending list |
| `doc/` | datasheet, design review, design notes, the crossing runs (their results table generated by `benches/crossings.py`) and the plots |
