# nipcharge

nipcharge finds the soft-error critical charge (Qcrit) of the SG13G2 flip-flops and latches from the kit's transistor netlist alone. It reads a cell's subcircuit, works out which nets store state and under which pin values they hold it, and then bisects, in ngspice, the smallest double-exponential strike at each storage node that flips the cell. The result is a per-node, per-state Qcrit table that a reliability engineer can use before any Liberty file exists.

`doc/design.md` describes the design for a new colleague: the data flow, discovery, the Qcrit deck and its windows, the storage scan and the replay, with a worked example. This README covers what is built today and how to run it.

## What is built

Discovery, with the function, state group and timing arcs, runs for all six cells, from the kit's SPICE or CDL netlist, and the findings file compares it with the shipped Liberty of the three Liberty corners. For sg13g2_dlhrq_1 and sg13g2_dfrbp_1, CI runs the Qcrit table and its replay sign-off under all five histories (first event, second event, and dynamic steady state at 2, 50 and 98 % duty) at `mos_tt`, 27 C and 1.20 V, and under the first-event history at `mos_ss`, 125 C and 1.20 V. `make qcrit-cells` gives the first-event rows of the other four cells outside CI. Everything else in the specification stands as a row in `signoff/pending`, with its reason.

| Stage | Command | Writes |
|---|---|---|
| discover | `nipcharge discover --cell CELL` | `build/discover/CELL.json`, `build/netlist/CELL.sp` |
| qcrit | `nipcharge qcrit --cell CELL --condition mos_tt,27,1.2:first,second,dss-50` | `build/qcrit/qcrit.csv`, `build/qcrit/misses.csv` |
| replay | `nipcharge replay --header H --netlist N --corner mos_tt --temperature 27 --vdd 1.2 --sample mos_tt,27,1.2:first` | `name = number` lines for signoff |
| findings | `nipcharge findings --cell CELL --table build/qcrit/qcrit.csv --run TEXT` | `reports/findings.md`, `build/findings/CORNER.json` |

Discovery groups the transistors into channel-connected components, enumerates each net's conduction paths to the rails, and finds the even cycles of the resulting net graph. A switch-level evaluator on the same paths then tells which pin opens each loop (clock), which forces it (set or reset), which reaches it as data or selects between scan and data, and which output follows the data without inversion. From the captured value at a functional clock edge it writes the `ff`, `latch` or clock-gating group and the arcs. For each storage node and stored value it picks the sensitising pin vector: the loop closed, set and reset at rest, and the data pins chosen so that the loop would take the opposite value if the clock opened it. No cell name appears in the code.

The Qcrit deck (`decks/qcrit.sp` with its control blocks) holds every history of one node and state. The first history holds the cell at its sensitising state from a seeded DC point. The second seeds the opposite state and writes the target with one clock cycle, and the row fails unless the node sat at the opposite rail before the write edge. The steady-state histories run the clock with a 200 ns period and the data toggling every cycle until every net repeats within 1 mV from one data period to the next, for at most 20 data periods. Each history measures when every net has settled within 1 % of VDD and strikes 200 ps later, and a running clock's check window must end 200 ps before the next pin edge. The strike is a PWL double exponential (10 ps and 100 ps by default) whose delivered charge is measured in every run. The bisection runs in the deck's control block, from a 0 fC run that must hold, through an upper end of 100 fC that doubles at most three times, down to a 0.1 fC bracket. A run counts as a flip when the struck node and its loop partner have crossed mid-rail for the whole check window and the data output confirms it. The settling window before the check is 1.5 ns, or the clock-to-Q delay measured in the same deck plus 0.5 ns where that is longer. The table value is the middle of the last bracket, so the replay bound is 0.2 fC.

The storage scan comes first at each condition. It takes its pin states from the port list alone, strikes every internal net with 800 fC, and marks the nets that stay flipped. A net that flips the data output but recovers itself (a clock buffer such as `GATE_B`, say) is a soft-error target too, so it gets rows of kind `upset`: the strike goes on that net and the flip is judged on the loop that holds in that state. The table's `state` column is the struck net's level, `pins` the input levels and `holds` the level of every storage node.

Every ngspice run is a job in a pool of workers, one run folder and one thread each, and its result is cached under a SHA-256 key of the deck, the `.spiceinit`, every model file that the deck reaches, the OSDI files and the ngspice version line. A cache entry recorded on another host with other file hashes is refused and run again.

## Running it

You need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, ngspice on the path, a Rust toolchain and python3, from which `make` creates `build/venv` with the packages of `python/requirements.txt`. `.ci/run` stops at once when `PDK_ROOT` is unset or holds no `ihp-sg13g2`. The kit name is always passed on the command line (default `ihp-sg13g2`), never read from `$PDK`.

| Purpose | Command |
|---|---|
| The main job: discovery and the Qcrit sample, through the default cache in `build/cache` | `make qcrit` |
| The tests | `make test` |
| First-event Qcrit of the other four cells, outside CI | `make qcrit-cells` |
| The findings file from both tables | `make findings` |
| The findings in CI and liberty-parser's reading of the same libraries | `make findings-ci crosscheck` |

`make qcrit` on a warm cache gives the same `qcrit.csv`, byte for byte, as a cold run. `make signoff` runs the replay sign-off on top of it.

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

What is not built or not met yet is a row of `signoff/pending`, which CI prints.

## Layout

| Path | Contents |
|---|---|
| `src/netlist/` | the kit's SPICE and CDL subcircuits |
| `src/discover/` | components, conduction paths, loops, pin roles, sensitising states, function and arcs |
| `src/liberty/` | the Liberty reader and Liberty's Boolean expressions |
| `src/study/` | the findings against the shipped Liberty |
| `python/` | the liberty-parser cross-check and its tests |
| `src/sim/` | deck templates, job pool and cache |
| `src/qcrit/` | pulse, histories and steady state, deck rendering, records, bisection bracket, table, replay and storage scan |
| `decks/` | ngspice deck templates |
| `signoff/` | `qcrit.toml`, the locked `qcrit.limits.toml` and `pending` |
| `tests/cases/` | inputs that the project writes itself |
| `tests/faults/` | planted faults |
| `doc/` | `design.md` and `design_review.rst` |
| `reports/` | short reports, each naming the run that made it |

Crates are limited to clap, nom, rayon, serde with serde_json, and sha2.
