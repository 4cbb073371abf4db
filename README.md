# nipcharge

nipcharge finds the soft-error critical charge (Qcrit) of the SG13G2 flip-flops and latches from the kit's transistor netlist alone. It reads a cell's subcircuit, works out which nets store state and under which pin values they hold it, and then bisects, in ngspice, the smallest double-exponential strike at each storage node that flips the cell. The result is a per-node, per-state Qcrit table that a reliability engineer can use before any Liberty file exists.

This README says what is built, how to set it up and run it, and what sign-off it needs. `doc/design.md` describes the design for a new colleague: the data flow, discovery, the Qcrit deck with its windows and bisection, the histories, the storage scan, the replay, saved states and the load claim study, and the job pool and cache, with a worked example.

## What is built

Discovery, with the function, state group and timing arcs, runs for all six cells, from the kit's SPICE or CDL netlist, and the findings file compares it with the shipped Liberty of the three Liberty corners. For sg13g2_dlhrq_1 and sg13g2_dfrbp_1, CI runs the Qcrit table and its replay sign-off under all five histories (first event, second event, and dynamic steady state at 2, 50 and 98 % duty) at `mos_tt`, 27 C and 1.20 V, and under the first-event history at `mos_ss`, 125 C and 1.20 V. `make qcrit-all` runs every history of all six cells at `mos_tt`, 27 C and 1.20 V outside CI, with the clock gate's glitch rows, and signs the table off with `signoff/qcrit-27c.toml`. `make loadclaim` tests, outside CI, whether a state saved at 1 fF on Q serves the whole Q load axis, and `nipcharge qcrit --reuse-state` then bisects from saved states for the cells where it does. CI also characterises sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at the tt Liberty corner (`mos_tt`, 1.20 V, 25 C), merges them into `build/lib/tt/nipcharge_tt.lib` under the shipped tt header, and signs the library off with `signoff/nipcharge.toml` and its unseen-point, paths and mapping benches. Everything else in the specification stands as a row in `signoff/pending`, with its reason.

| Stage | Command | Writes |
|---|---|---|
| discover | `nipcharge discover --cell CELL` | `build/discover/CELL.json`, `build/netlist/CELL.sp` |
| qcrit | `nipcharge qcrit --cell CELL --condition mos_tt,27,1.2:first,second,dss-50` | `build/qcrit/qcrit.csv`, `build/qcrit/misses.csv` |
| replay | `nipcharge replay --header H --netlist N --corner mos_tt --temperature 27 --vdd 1.2 --sample mos_tt,27,1.2:first` | `name = number` lines for signoff |
| findings | `nipcharge findings --cell CELL --table build/qcrit/qcrit.csv --run TEXT` | `reports/findings.md`, `build/findings/CORNER.json` |
| loadclaim | `nipcharge loadclaim --cell CELL --run TEXT` | `build/loadclaim/loadclaim.csv`, `build/loadclaim/verdict.txt`, `reports/loadclaim.md` |
| liberty | `nipcharge liberty --cell CELL --corner tt --grid lib/grids/tt` | `build/lib/tt/cells/CELL.lib` and the cell model `CELL.json`, on the committed axes |
| liberty, refining | `nipcharge liberty --cell CELL --corner tt --write-grid lib/grids/tt --run TEXT --out DIR` | `lib/grids/tt/CELL.json`, the axes of every table, and `DIR/CELL.lib` with its cell model |
| unseen | `nipcharge unseen --lib LIB --header H --netlist N --corner tt --vdd 1.2 --runs DIR`, or one table at given points and starts with `--table`, `--point-ps` and `--start` | `name = number` lines for signoff |
| paths | `nipcharge paths --lib LIB --header H --netlist N --vdd 1.2 --temperature 25` | `name = number` lines for signoff |
| mapping | `nipcharge mapping --lib LIB --netlist N` | `name = number` lines for signoff |
| merge | `nipcharge merge --corner tt` | `build/lib/tt/nipcharge_tt.lib` from every `build/lib/tt/cells/CELL.lib`, under the shipped tt header |

## Running it

You need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, ngspice on the path, a Rust toolchain and python3, from which `make` creates `build/venv` with the packages of `python/requirements.txt`. `.ci/run` stops at once when `PDK_ROOT` is unset or holds no `ihp-sg13g2`. The kit name is always passed on the command line (default `ihp-sg13g2`), never read from `$PDK`.

| Purpose | Command |
|---|---|
| The main job: discovery and the Qcrit sample, through the default cache in `build/cache` | `make qcrit` |
| The tests | `make test` |
| Checks that need the rows of the CI Qcrit table, such as the replay of its largest upset rows with a strike that follows the double exponential | `make qcrit-tests` |
| Every history of all six cells at tt 27 C and its sign-off, outside CI | `make qcrit-all` |
| The findings file from the tables of `make qcrit` and `make qcrit-all` | `make findings` |
| The load claim study, its report and `build/plots/loadclaim.png`, outside CI | `make loadclaim` |
| The findings in CI and liberty-parser's reading of the same libraries | `make findings-ci crosscheck` |
| The refined axes of every Liberty table of the CI cells at tt, `lib/grids/tt/CELL.json`, outside CI | `make liberty-grid` |
| The merged tt library, and liberty-parser's reading of it against the cell models `build/lib/tt/cells/CELL.json` | `make liberty liberty-check` |
| Checks that need the written tables, such as the setup midpoint of review finding DR18 | `make liberty-tests` |
| The Liberty sign-off | `make liberty-signoff` |
| The refined axes of the cells and corners that have none, `lib/grids/CORNER/CELL.json`, outside CI | `make library-grid` |
| The libraries of every cell at tt, ss and ff, `build/lib/CORNER/nipcharge_CORNER.lib`, with their header and written checks, outside CI | `make library library-check` |
| Their sign-off, which a release needs | `make library-signoff` |

`make qcrit` on a warm cache gives the same `qcrit.csv`, byte for byte, as a cold run. `make signoff` runs the replay sign-off on top of it. The qcrit and replay commands print a line on standard error as each deck finishes, with the count of finished decks against the batch and the seconds since the batch began. `.ci/run` installs what it uses, runs the tests, the Qcrit sample, the findings and the sign-off, and prints the time of each step.

## Sign-off

The project needs the `signoff` tool. Its last line decides, and only `SIGNOFF PASS` is signed off. `signoff run signoff/qcrit.toml` runs the replay bench at tt 27 C and ss 125 C. It runs its own storage scan, then replays every table row of each corner outside the cache at the table value minus and plus the bound, with the row's full history and its stored steady period count. Its spec rows hold at zero the failed replays, the missing table rows, the discovered nodes that the scan did not mark and the marked nets that no discovered node accounts for. The missing rows include the upset rows that the bench's own scan expects. The project adds rows that hold the replayed row count at the sample's size and the unmatched table rows at zero.

The planted faults are `[[fault]]` entries in the same file.

| Fault | Planted by | Must fail |
|---|---|---|
| a storage node dropped from discovery | `tests/faults/dropped_storage_node.patch` | `storage_unlisted` |
| inverted strike polarity | `tests/faults/inverted_polarity.patch` | `replay_above_flips`, and the unit test of the rule |
| master feedback pull-down twice as long | `tests/faults/long_master_pulldown.sh` | `replay_below_holds` |
| floating-net rule of the switch-level evaluator swapped | `tests/faults/floating_net_rule.patch` | the unit test `enable_off_keeps_the_stored_level` |
| table units divided instead of multiplied in the replay | `tests/faults/replay_units_divided.patch` | the unit test `replay_of_a_table_row_uses_its_strike_in_seconds_and_farads` |
| clear and preset arcs swapped | `tests/faults/clear_preset_swapped.patch` | the discovery test `flip_flop_sg13g2_dfrbp_1` |

`signoff run signoff/nipcharge.toml` judges the written tt library of the CI cells. signoff reads it with OpenSTA and Yosys and simulates its function, arcs, constraints, capacitances, leakage and energies again, and compares it with the kit's own tables. Our benches add the unseen-point check from both starts of each constraint race, the latch hold point of review finding DR39, the timed paths and the mapping, and the project rows hold the path, flip-flop and latch counts at the design's size. Its planted fault scales the CLK to Q `cell_rise` table of sg13g2_dfrbp_1 by 1.2 (`tests/faults/scaled_delay_table.py`), which the unseen-point check of that arc must find.

`signoff run signoff/library.toml` judges the libraries of `make library` at tt, ss and ff in the same way, with the same locked limits and our three benches at every corner. sg13g2_sdfbbp_1 is not in them yet, and stands in `signoff/pending`.

What is not built or not met yet is a row of `signoff/pending`, which CI prints.

## Layout

| Path | Contents |
|---|---|
| `src/netlist/` | the kit's SPICE and CDL subcircuits |
| `src/discover/` | components, conduction paths, loops, pin roles, sensitising states, function and arcs |
| `src/liberty/` | the Liberty reader, writer and merger, LEF areas, and Liberty's Boolean expressions |
| `src/timing/` | characterisation decks and measurements, grid refinement and the unseen-point bench |
| `src/bench/` | the paths and mapping benches |
| `synth/`, `tcl/` | the test design and its Yosys script, and the OpenSTA scripts |
| `src/study/` | the findings against the shipped Liberty and the load claim study |
| `python/` | the liberty-parser cross-check, the tables and plots of the reports, and their tests |
| `src/sim/` | deck templates, job pool and cache |
| `src/qcrit/` | pulse, histories and steady state, deck rendering, saved states, records, bisection bracket, table, replay and storage scan |
| `decks/` | ngspice deck templates |
| `signoff/` | `qcrit.toml`, `qcrit-27c.toml`, `nipcharge.toml`, `library.toml`, `pending`, and the locked `qcrit.limits.toml` and `nipcharge.limits.toml` |
| `tests/cases/` | inputs that the project writes itself |
| `tests/faults/` | planted faults |
| `doc/` | `design.md`, `benches.md` and `design_review.rst` |
| `reports/` | short reports, each naming the run that made it |

Crates are limited to clap, nom, rayon, serde with serde_json, and sha2.
