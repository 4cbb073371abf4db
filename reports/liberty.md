# Liberty of all six cells at tt, ss and ff

This report follows the whole library of `make library` at the three Liberty corners. The corners are tt (`mos_tt`, 1.20 V, 25 C), ss (`mos_ss`, 1.08 V, 125 C) and ff (`mos_ff`, 1.32 V, -40 C), each with the header of its shipped library. The CI sample of sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at tt has its own report, `reports/liberty-tt.md`. Every figure names the run that made it. The runs were made on this machine on 2026-12-24.

## Where it stands

Five cells have committed axes at all three corners: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhrq_1, sg13g2_dllrq_1 and sg13g2_slgcp_1. sg13g2_sdfbbp_1 has none yet and is left out of `make library` (`spec:R5:liberty`). `signoff/library.toml` has not been run, so there is no verdict yet, and no worst unseen point, kit median or timed-path error for any new cell or corner. A release needs its SIGNOFF PASS.

## Runs

| Run | What it did |
|---|---|
| A | trial `nipcharge liberty` at tt of sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dllrq_1 and sg13g2_slgcp_1, one cell a process on two cores each, on the working tree from commit a2ec70a to commit d256962, each in its own build folder under `/tmp` |
| B | `nipcharge liberty --write-grid lib/grids/CORNER`, one cell a process on two cores each, four processes at a time, from 10:01 to 11:51; the program of commit d256962 until 10:48 and of commit a1e1b56 after it, whose decks and refinement are the same |
| C | `make library-tt` with four workers at commit 2dbf20d, and `make library-ss` with two on the working tree that became commit a2075b5, while run D used two more cores |
| D | the clean-clone CI of commit a2075b5 on two cores, with an empty HOME and CI=true, while run C used the other six; exit 0, SIGNOFF PASS of `signoff/qcrit.toml` and `signoff/nipcharge.toml`, 3859 s over its steps and 117.5 CPU-minutes |

Run A found two faults that stopped a refinement, and both are mended. A latch hold of sg13g2_dllrq_1 at tt printed `swing_lo=1.08`, which ngspice rounds from a level just above the 1.08 V limit, and the judge took the printed figure against the deck's verdict. The judge now lets a verdict stand whose level lies within print rounding of its limit (`a_glitch_verdict_on_the_printed_threshold_stands`). In run B the clock pulse width of sg13g2_sdfbbp_1 at ff ran its first false-position trial at 70.5375 ps, where the judge's replay gave 70.5341 ps. The deck takes the push-out limit from its unrounded reference delay, 203.912 ps, and the replay from the printed one, 203.913 ps. The replay now accepts the narrowing under either printed neighbour of the limit (`a_trial_under_the_neighbouring_printed_limit_replays`, on the deck's own records).

The refinement is repeatable. Run A and run B added the same number of points to sg13g2_dfrbp_2, sg13g2_dllrq_1 and sg13g2_slgcp_1 at tt, on netlists at other paths and with another program.

## Refinement

Run B refined every table of each cell from the shipped grid, three rounds at most, and wrote `lib/grids/CORNER/CELL.json`. The CPU-minutes are those that the program printed for each cell.

| Cell | tt points | tt CPU-min | ss points | ss CPU-min | ff points | ff CPU-min |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | from `make liberty-grid` | | 70 | 36.6 | 79 | 40.9 |
| sg13g2_dfrbp_2 | 81 | 42.5 | 69 | 39.0 | 75 | 41.4 |
| sg13g2_dlhrq_1 | from `make liberty-grid` | | 71 | 23.8 | 64 | 24.4 |
| sg13g2_dllrq_1 | 75 | 25.3 | 73 | 26.3 | 70 | 26.4 |
| sg13g2_slgcp_1 | 86 | 30.5 | 78 | 30.7 | 83 | 31.6 |

In all, run B took 419.4 CPU-minutes for the 13 cell-corners in the table. The axes of sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at tt are CI's, from run K of `reports/liberty-tt.md`, and were not refined again.

## Characterisation on the committed axes

Run C characterised the five cells on the committed axes and merged each corner's library. The tt library took 124.7 CPU-minutes: 27.2 for sg13g2_dfrbp_1, 33.3 for sg13g2_dfrbp_2, 17.0 for sg13g2_dlhrq_1, 22.1 for sg13g2_dllrq_1 and 25.1 for sg13g2_slgcp_1. `make library-check-tt` then compared 55 header attributes with the shipped tt header and found none differing, and liberty-parser's reading of the library agreed with the five cell models in 770 scalars and at the middle of 144 tables. OpenSTA read the library with no warning. The ss library took 112.0 CPU-minutes and the ff library 112.7, and both were merged. Their header and written checks and an OpenSTA reading were not run.

## sg13g2_sdfbbp_1

The scan flip-flop with set and reset has six inputs, so a delay arc from SET_B or RESET_B runs 32 side states in each deck, and its constraint arcs carry `when` conditions over SCE, D and SCD. Run B stopped its refinement at tt, ss and ff once the cost was plain. At tt the first five of its 19 groups took 7115 CPU-seconds, and Q from RESET_B `clear` alone 2796. At ss the same five took 6352 CPU-seconds. By those figures a refinement of the cell costs several CPU-hours at each corner, and its characterisation on committed axes about two thirds of that again.

| Group | tt CPU-s | ss CPU-s |
|---|---|---|
| CLK `min_pulse_width` | 640 | 612 |
| D from CLK `hold_rising` when `!SCE` | 1435 | 1358 |
| D from CLK `setup_rising` when `!SCE` | 1427 | 1112 |
| Q from CLK `rising_edge` | 817 | 776 |
| Q from RESET_B `clear` | 2796 | 2494 |

## The clock gate

sg13g2_slgcp_1 is written as a `clock_gating_integrated_cell` of kind `latch_posedge_precontrol` with its statetable, the internal pin `int_GATE`, `state_function : "CLK*int_GATE"` on GCLK and the `clock_gate_*` pin attributes. Its GATE and SCE setup and hold follow the rule of review finding DR16, described in `doc/design.md`. Its CLK `min_pulse_width` has the low pulse only (`spec:R5:slgcp-high-pulse`).

`tests/clock_gate_rule.rs` checks the rule in a plain deck of its own, at 18.6 ps slews at tt. The search gave 94.51 ps for the disable setup and 90.27 ps for the enable setup. After a clock pulse the plain deck agrees with these within 0.05 to 0.2 ps. After a quiet clock it does not, by about 2 ps, because a stack node of the latch floats while CLK is low and keeps what the clock did before. All four cases stand as listed misses under `spec:R5:slgcp-setup`.

| Case | At the searched value | Just past it |
|---|---|---|
| disable after a quiet clock | GCLK peaks at 0.058 V | 0.059 V, no runt pulse |
| disable after an enabled pulse | 0.122 V, past the 0.12 V limit | 0.126 V, a runt pulse |
| enable after a quiet clock | CLK to GCLK 78.80 ps against a 77.85 ps limit | 78.85 ps |
| enable after a disabled pulse | 77.70 ps, within the limit | 77.75 ps, still within it |

## Headers

`python/liberty_header_check.py` compares each written library's header with the shipped one of its corner through liberty-parser, all but the comment, date and revision that the merged library gives as its own. At tt it compared 55 attributes of a library merged from run B's models of sg13g2_dfrbp_2, sg13g2_dllrq_1 and sg13g2_slgcp_1, and none differed. A tt header against the shipped ss library differs in `nom_voltage`, `nom_temperature`, `default_operating_conditions` and the ss operating conditions, so a library written under another corner's header fails. The thresholds of the three shipped headers are the same.

## Not run

The sign-off of `signoff/library.toml`, and with it the unseen points, the kit's median, the timed paths and the mapping of the new cells and corners, were not run. No cell, arc or corner of the new libraries is known to miss, and none is known to pass.
