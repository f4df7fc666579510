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

The calibration logic, the real-number model and the drawn core are not built yet. Until the logic lands, the bank code and the comparator's controls come from the bench. Every open item stands in `signoff/pending`, which CI prints.

## Results

FIGURES_TABLE

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of `signoff/quadrupler.toml` (the specification's rows are the locked copy `signoff/quadrupler.limits.toml`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands on the pending list. The project writes no check of its own in place of the command. It writes the benches and the measurements that they print.

## Set-up

You need ngspice 45, xschem 3.4, the `signoff` command, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, GNU make, and Python 3 with numpy and pytest. `.ci/run` installs the Python packages and any missing Debian tools, and fails if a tool that no registry serves is missing.

| command | what it does |
|---|---|
| `make lock` | netlists the schematics and runs the whole circuit locked at 7.25 GHz at the typical corner, printing the code, lock, frequency, output power, power, ratings and headroom |
| `make test` | runs the measurement tests, then `signoff run signoff/quadrupler.toml` |
| `make netlists` | writes `build/netlist/CELL.spice` from each schematic |
| `bash .ci/run` | what CI runs: installs, prints the pending list, runs `make test` |

## Blocks

| block | file | ports |
|---|---|---|
| `vco_core` | `xschem/vco_core.sch` | tank_p tank_n emit ib_vco vcc vss |
| `cap_bank` | `xschem/cap_bank.sch` | tank_p tank_n code0 code1 code2 code3 code4 code5 vdd vss |
| `doubler` | `xschem/doubler.sch` | ref_p ref_n tank_p tank_n ib_dbl vcc vss |
| `buffer` | `xschem/buffer.sch` | emit out_int out ib_buf vcc vss |
| `detector` | `xschem/detector.sch` | tank_p tank_n det ib_det vcc vss |
| `comparator` | `xschem/comparator.sch` | det sample strobe swap decision vdd vss |
| `core` | `spice/core.spice` | vco_core, cap_bank and doubler on one tank |
| `quadrupler` | `spice/quadrupler.spice` | the whole circuit with both coils |
| coils | `spice/coils.spice` | tank coil (450 pH differential, halves coupled with k = 0.5) and match coil, Q of 10 |

The RF blocks run from `vcc` (1.43 to 1.58 V) and the comparator and bank drivers from `vdd` (1.14 to 1.26 V). Each `ib_*` pin takes 100 uA from the bench. The reference comes from a 100 ohm differential source with a 0.6 V peak EMF, so 0.3 V peak differential stands at `ref_p`/`ref_n`.

## Benches

| bench | kind | what it prints |
|---|---|---|
| `tuning` | command | f_top_ghz and f_bottom_ghz (free-running output at codes 0 and 63, by transient) and max_step_mhz (small-signal resonance of all 64 codes, scaled onto those transients) |
| `startup` | deck | settle_ns: time to 90% of the final swing at code 63 after a 1 ns supply ramp and a 10 uA 10 ps kick |
| `lock_window` | command | edges_locked at (f2 - 125 MHz) / 4 and (f2 + 125 MHz) / 4 for the 7.0 GHz code, and the tank phase at each edge against the centre |
| `whole` | command | locked_count at 7.0, 7.25 and 7.5 GHz, pout_28_dbm, pout_30_dbm, power_mw, soa_violations, headroom_min_v and ref_pin_v |
| `spurs` | command | ref_dbc and second_dbc: the 7 and 14 GHz tones below the 28 GHz carrier at 7.0 GHz |
| `comparator` | deck | offset_mv from one slow ramp with repeated strobes, the decisions at plus and minus 20 mV under both values of swap, and the hold droop |
| `lock` | command | the whole circuit at 7.25 GHz alone, for `make lock` |

A code is the one whose free-running second harmonic lies nearest four times the reference. Lock is declared when the output's mean frequency over the last 10 ns equals four times the reference within 2 MHz and its phase against the reference moves by less than 10 degrees between the halves of that window. The measurements live in `measure/` and are tested in `tests/` against signals with known answers.

BENCH_TIMES
