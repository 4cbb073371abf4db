# Liberty of the CI cells at tt

This report gives the accuracy of the written library, `nipcharge_tt`, which holds sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at `mos_tt`, 1.20 V and 25 C. Every figure names the run that made it. The runs were made on this machine on 2026-12-23 and 2026-12-24.

## Runs

| Run | What it did |
|---|---|
| A | `nipcharge liberty` of both cells on the working tree after commit 0e02f04, with three refinement rounds and the constraint decks before the saved-write start, six workers |
| B | `nipcharge unseen` on the library of run A, with a header of `cornerMOSlv.lib` `mos_tt` at 25 C and the netlists from `nipcharge discover`, six workers, outside the cache |
| C | `nipcharge paths` and `nipcharge mapping` on the library of run A |
| D | the trial sign-off `signoff run` of the sg13g2_dlhrq_1 library alone at commit 0e02f04, without our benches |
| E | `make liberty-check` on the working tree just before commit 793ec96, with the saved-write start and four groups and tables left out, eight workers |
| F | `make liberty` on the working tree just before commit d98315d, with the 100 ps step cap of the constraint decks and the table-value brackets, six workers; the delay decks came from the cache |
| G | `nipcharge unseen` on the library of run F, as run B, with the removal of sg13g2_dlhrq_1 still in it |
| H | the clean-clone CI of commit d98315d on two cores (`taskset -c 0,1`), with an empty HOME |
| I | a trial `nipcharge liberty` of both cells at commit 754fb34 with the step cap of the constraint decks at 100 ps and that of the delay decks at 50 ps, nothing left out, six workers, with an empty cache |
| J | the clean-clone CI of commit 7aef1b0, as run H; that commit only takes incremental builds out of the release profile and changes documents |
| K | `make liberty-grid` at commit 9d9ae0d, the refinement with the 0.1 ps search, nothing left out, seven workers; it wrote `lib/grids/tt`, and the decks of sg13g2_dlhrq_1's first arcs came from the cache of a refining run of the same decks that we stopped |
| L | `nipcharge liberty --grid lib/grids/tt`, nothing left out, at commit 6aa5f24, each constraint point started from its neighbour's bracket, eight workers, models to `build/check/tt/cells` |
| M | the same at commit b8ac4d2, each constraint point started from the value that its filled neighbours predict, six workers on cores 2 to 7 while a CI used cores 0 and 1; the delay decks came from the cache of run L |
| N | `make liberty` and `signoff run signoff/nipcharge.toml` at commit b8ac4d2 on cores 2 to 7, the library from the cache of run M |
| O | the clean-clone CI of commit b8ac4d2 on two cores, as run H |
| P | `make qcrit` and then `signoff run signoff/qcrit.toml --only faults`, at commit 9f2777e on cores 4 and 5 and at commit b8ac4d2 on cores 6 and 7, while run O used cores 0 and 1 |
| Q | `one_bisection_costs` and `one_hold_search_of_the_latch_costs` of `tests/timing_constraint.rs` at commit 9f2777e on core 2 and at commit b8ac4d2 on core 3, during run O; commit 9f2777e has only the first test, so we ran both from a scratch copy of the test file of b8ac4d2 on that commit's code |
| R | the clean-clone CI of commit 285ad4e on two cores, as run H, with the rest of the machine idle; that commit changes one comment and documents after b8ac4d2 |
| S | `nipcharge liberty --grid lib/grids/tt` of both cells from both starts, nothing left out, six workers on cores 2 to 7, with the program of commit a13814b, models to a folder of its own; the delay decks came from the cache |
| T | `nipcharge unseen` from both starts on the library of `make liberty` from the cache of run S, with the groups of the earlier rows of `LEAVE_OUT` left out, six workers |
| U | the latch_hold bench of `signoff/nipcharge.toml`, `nipcharge unseen --point-ps 100,350 --start other`, on the library that `make liberty` writes at commit 5ad9527, two workers |
| V | the clean-clone CI of commit a13814b on two cores, as run H, while run W and short runs of ours used other cores |
| W | the clean-clone CI of commit cef611c on two cores, as run V, with the strike of 274 vertices and `make qcrit-tests` |

Runs A to E made the library of the earlier commits. Runs S to U made the library from both starts. Run I chose the step caps of commit d98315d, and runs F to H made its library. Run H wrote the same unseen comparisons as run G, less the group that G's miss left out. Runs K to O made the library on the committed axes with the 0.1 ps search, and runs P and Q timed the fault group and single searches at commit 9f2777e and at commit b8ac4d2. Run R repeated the CI on a quiet machine. A clean-clone CI of commit 6aa5f24 was stopped after its tests, when commit b8ac4d2 took its place.

## Unseen points

The unseen bench takes the middle of every cell of every delay, transition and constraint table, and one point three quarters into the last interval of both axes. A delay or transition point is one direct ngspice run compared as a value. A constraint point is run in each side state from both starts, `settled` and `other`, at the table value plus the bound, where the cell must work in every side state and start, at the value less the bound, where it must be disturbed in at least one, and at the value less the start bound, where it must be disturbed in at least one side state from each start. The start bound is 10 % or 4 ps, twice the bound. Runs N, O and R, and every run before them, ran the race from one start only, a write of the start value 1.6 ns before the race.

Run U checked the hold of D falling of sg13g2_dlhrq_1 at D 100 ps and GATE 350 ps from the `other` start on the library of commit 5ad9527. The table gives 17.317 ps there, and the cell failed at 19.317 ps, the value plus the bound, so the bench printed the point over the bound. A plain deck written apart from the project gives 20.94 ps from that start and 18.20 ps from the settled one.

Run S searched every constraint point of both cells from both starts. The table below gives, for each table, the grid point at which the two starts lie furthest apart as a share of the start bound, and the start that gives the greater value there. The flip-flop's starts lie within 3.85 ps of each other everywhere, and within 0.96 of the start bound. The latch's lie up to 8.07 ps apart.

| Cell | Timing type | Table | Starts apart | At slews, ps | Greater | Share of the start bound |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising | rise_constraint | 0.46 ps | 205.26, 2507.4 | other | 0.12 |
| sg13g2_dfrbp_1 | setup_rising | fall_constraint | 2.32 ps | 18.6, 267.48 | other | 0.58 |
| sg13g2_dfrbp_1 | hold_rising | rise_constraint | 1.63 ps | 18.6, 267.48 | other | 0.41 |
| sg13g2_dfrbp_1 | hold_rising | fall_constraint | 3.85 ps | 889.68, 2507.4 | other | 0.96 |
| sg13g2_dfrbp_1 | recovery_rising | rise_constraint | 1.72 ps | 143.04, 1885.2 | settled | 0.43 |
| sg13g2_dfrbp_1 | removal_rising | rise_constraint | 1.73 ps | 143.04, 1885.2 | other | 0.43 |
| sg13g2_dfrbp_1 | min_pulse_width of CLK | rise_constraint | 0.39 ps | 18.6 | other | 0.04 |
| sg13g2_dfrbp_1 | min_pulse_width of CLK | fall_constraint | 0.62 ps | 18.6 | settled | 0.04 |
| sg13g2_dfrbp_1 | min_pulse_width of RESET_B | fall_constraint | 2.02 ps | 18.6 | settled | 0.18 |
| sg13g2_dlhrq_1 | setup_falling | rise_constraint | 8.07 ps | 18.6, 1263.0 | settled | 0.56 |
| sg13g2_dlhrq_1 | setup_falling | fall_constraint | 4.64 ps | 2507.4, 1885.2 | settled | 1.16 |
| sg13g2_dlhrq_1 | hold_falling | rise_constraint | 6.20 ps | 80.82, 2507.4 | other | 1.55 |
| sg13g2_dlhrq_1 | hold_falling | fall_constraint | 4.74 ps | 2507.4, 1574.1 | other | 1.19 |
| sg13g2_dlhrq_1 | recovery_falling | rise_constraint | 5.01 ps | 516.36, 267.48 | settled | 1.25 |
| sg13g2_dlhrq_1 | removal_falling | rise_constraint | 5.75 ps | 516.36, 267.48 | other | 1.44 |
| sg13g2_dlhrq_1 | min_pulse_width of GATE | rise_constraint | 3.03 ps | 18.6 | other | 0.38 |
| sg13g2_dlhrq_1 | min_pulse_width of RESET_B | fall_constraint | 1.10 ps | 18.6 | settled | 0.14 |

Run T checked the 1645 points of the library on the committed axes with the earlier groups left out. No point was over the bound of the worst start or failed at the value plus the bound. 22 points lay further than the start bound from one start, all in tables of sg13g2_dlhrq_1 whose starts lie more than the start bound apart in run S: 12 of 89 in the hold_falling fall_constraint, 1 of 43 in its rise_constraint, 4 of 89 in the setup_falling fall_constraint and 5 of 55 in the recovery_falling rise_constraint. No table value lies within the start bound of both starts there and is still safe from both, so these are left out as well, which leaves 1369 points.

The earlier misses stand as they were. Runs B and G still searched each constraint point and compared the values. Run B found thirteen points of four groups or tables over the bound, and run G one more point. These five are left out of the written library and stand in `signoff/pending` by name with their errors from those runs. They have not been characterised again on the committed axes.

| Left out | Run | Points over the bound | Worst point |
|---|---|---|---|
| sg13g2_dfrbp_1 Q_N from RESET_B preset | B | 5 of 73 | rise_transition at 154.65 ps and 3.80 fF, -13.45 %, -6.77 ps |
| sg13g2_dfrbp_1 D from CLK hold_rising, fall_constraint | B | 6 of 65 | D slew 454.14 ps, CLK slew 1885.2 ps, -16.48 %, -3.75 ps |
| sg13g2_dfrbp_1 D from CLK setup_rising, fall_constraint | B | 1 of 81 | D slew 143.04 ps, CLK slew 796.35 ps, -20.81 %, -2.19 ps |
| sg13g2_dlhrq_1 GATE from GATE min_pulse_width | B | 1 of 7 | slew 49.71 ps, +7.02 %, +6.17 ps |
| sg13g2_dlhrq_1 RESET_B from GATE removal_falling | G | 1 of 55 | RESET_B slew 1885.2 ps, GATE slew 609.69 ps, table 5.00 ps against 3.00 ps, +2.00 ps |
| sg13g2_dlhrq_1 D from GATE hold_falling | T | 13 of 132 | past the start bound, see above |
| sg13g2_dlhrq_1 D from GATE setup_falling, fall_constraint | T | 4 of 89 | past the start bound |
| sg13g2_dlhrq_1 RESET_B from GATE recovery_falling | T | 5 of 55 | past the start bound |

The delay and transition points did not change with the starts. Run T gave the same worst point as run N, clear fall_transition at 951.90 ps and 3.80 fF, -4.45 % and -2.35 ps. The table gives the worst point of run N for each timing type and table kind as a share of its bound, 5 % or 2 ps, whichever is larger.

| Timing type | Table | Points | Error % | Error ps | Share of the bound |
|---|---|---|---|---|---|
| rising_edge | cell_rise | 141 | -1.97 | -4.28 | 0.39 |
| rising_edge | cell_fall | 141 | -1.93 | -4.04 | 0.39 |
| rising_edge | rise_transition | 141 | +1.88 | +1.18 | 0.38 |
| rising_edge | fall_transition | 141 | -1.04 | -0.41 | 0.20 |
| combinational | cell_rise | 37 | -1.88 | -4.44 | 0.38 |
| combinational | cell_fall | 37 | -1.99 | -4.08 | 0.40 |
| combinational | rise_transition | 37 | +1.74 | +1.08 | 0.35 |
| combinational | fall_transition | 37 | +1.10 | +0.52 | 0.22 |
| clear | cell_fall | 131 | -2.33 | -7.93 | 0.47 |
| clear | fall_transition | 131 | -4.45 | -2.35 | 0.89 |
| preset | cell_rise | 49 | -2.29 | -7.91 | 0.46 |
| preset | rise_transition | 49 | -3.43 | -2.48 | 0.69 |

| Timing type | Table | Points checked from both starts |
|---|---|---|
| setup_rising | rise_constraint | 65 |
| hold_rising | rise_constraint | 65 |
| recovery_rising | rise_constraint | 57 |
| removal_rising | rise_constraint | 57 |
| setup_falling | rise_constraint | 31 |
| min_pulse_width | rise_constraint | 7 |
| min_pulse_width | fall_constraint | 15 |

A constraint point gives no error as a value, only whether the table lies within the bounds there, so this report gives no worst constraint error for the library on the committed axes.

## Committed axes

Run K refined every table as before, with the 0.1 ps search, and added 81 points to the axes of sg13g2_dfrbp_1 and 69 to those of sg13g2_dlhrq_1, left-out groups included. It took 44.9 CPU-minutes for sg13g2_dfrbp_1, and the figure for sg13g2_dlhrq_1 is not a cold one, since part of it came from the cache. The axes are in `lib/grids/tt`, and CI characterises on them.

`python/compare_tables.py` put the tables of runs L and M, on the committed axes, against those of run K, which wrote them. Every delay, transition and energy table was equal. Of the 1007 constraint values, run M's all lay within 0.1 ps of run K's, the worst 0.097 ps, on GATE from GATE min_pulse_width of sg13g2_dlhrq_1. Run L's lay within 0.1 ps but for four values, 0.101, 0.107 and 0.116 ps on setup and recovery of sg13g2_dfrbp_1 and 0.179 ps on setup_falling rise_constraint of sg13g2_dlhrq_1 at a D slew of 18.6 ps. All four are push-out criteria. We have not traced why they differ by more than the resolution. Run M, with the predicted brackets of commit b8ac4d2, lies within it everywhere, but one run in agreement does not show that every start bracket ends within 0.1 ps of the refining run, so we keep run L's four values as misses of that check, in `signoff/pending` as `spec:C3:committed-axes-replay`.

## Timed paths and mapping

Run C mapped the shift register to three sg13g2_dfrbp_1 and one sg13g2_dlhrq_1 with no error or warning, and timed its eight paths in OpenSTA and in ngspice. Run H gave the same eight figures on the library of commit d98315d.

| Path | OpenSTA, ps | ngspice, ps | Error |
|---|---|---|---|
| clk to q1 rise | 238.7 | 247.26 | -3.46 % |
| clk to q1 fall | 217.7 | 222.47 | -2.14 % |
| clk to q2 rise | 238.7 | 247.23 | -3.45 % |
| clk to q2 fall | 217.7 | 222.45 | -2.13 % |
| clk to q3 rise | 242.7 | 249.64 | -2.78 % |
| clk to q3 fall | 220.9 | 224.16 | -1.45 % |
| clk to q rise, through the open latch | 468.1 | 482.75 | -3.03 % |
| clk to q fall, through the open latch | 412.2 | 422.46 | -2.43 % |

## Against the kit's tables

Signoff's `reference` check in run H put the median error of the delays and slews of both cells against the kit's own tt tables at 1.96 % over 1252 entries, against a limit of 25 %, with sg13g2_dfrbp_1 furthest at 2.38 %. It put the constraints 10 % from the kit's at the median, which it does not judge. Run D gave 1.67 % for sg13g2_dlhrq_1 alone.

## Cost

Runs V and W, the clean-clone CIs of the library from both starts, ended with exit 0, SIGNOFF PASS of `signoff/qcrit.toml` and SIGNOFF OPEN of `signoff/nipcharge.toml`, whose two latch_hold rows stand in `signoff/pending`. They took 4954 s and 152.5 CPU-minutes, and 5281 s and 164.3 CPU-minutes, past the 60 minutes (`spec:C3:ci-time`). Run W also carries the strike PWL of 274 vertices, which made the Qcrit sample and its sign-off dearer.

| Step | Run V, s | Run V, CPU-minutes | Run W, s | Run W, CPU-minutes |
|---|---|---|---|---|
| `make build` | 65 | 2.0 | 71 | 2.2 |
| `make test` | 461 | 12.9 | 475 | 13.6 |
| `make qcrit` | 694 | 21.5 | 906 | 28.7 |
| `make qcrit-tests` | | | 97 | 3.0 |
| `make liberty-check` | 1790 | 54.3 | 1721 | 52.7 |
| `make liberty-tests`, `findings-ci`, `crosscheck` | 47 | 1.0 | 43 | 0.8 |
| `signoff run signoff/qcrit.toml` | 1037 | 33.0 | 1177 | 37.5 |
| `signoff run signoff/nipcharge.toml` | 858 | 27.7 | 789 | 25.7 |
| all | 4954 | 152.5 | 5281 | 164.3 |

Run S took 80.3 CPU-minutes for the constraint arcs of both cells from both starts, nothing left out, by the figures that the program printed for each arc. Its delay decks came from the cache. Run T, the unseen bench alone, took 30.8 CPU-minutes on six workers, with the 276 points of the four tables that are now left out.

The runs before the two starts:

Run O, the clean-clone CI of commit b8ac4d2 on two cores, ended in SIGNOFF PASS for both sign-offs after 3888 s and 118.4 CPU-minutes, while runs P and Q used four more cores of the machine. Run R, with the other cores idle, ended the same way after 3653 s and 111.9 CPU-minutes. That is 875 to 1110 s and 27 to 33.5 CPU-minutes less than run H, but still past the 55 minutes and at most 99 CPU-minutes that would leave room for the spread between runs, and run R is 53 s past the 60 minutes (`spec:C3:ci-time`). The CPU-minutes are user and system time from the shell's `times`, as `.ci/run` prints them.

| Step | Run H, s | Run H, CPU-minutes | Run O, s | Run O, CPU-minutes | Run R, s | Run R, CPU-minutes |
|---|---|---|---|---|---|---|
| `make build` | 70 | 2.0 | 81 | 2.4 | 66 | 2.0 |
| `make test` | 298 | 7.6 | 339 | 9.5 | 276 | 7.6 |
| `make qcrit` | 554 | 17.2 | 577 | 18.0 | 522 | 16.4 |
| `make liberty-check` | 1673 | 50.2 | 1366 | 40.2 | 1187 | 35.3 |
| `make liberty-tests`, `findings-ci`, `crosscheck` | 28 | 0.5 | 33 | 0.6 | 27 | 0.5 |
| `signoff run signoff/qcrit.toml` | 1418 | 44.8 | 869 | 27.7 | 968 | 30.6 |
| `signoff run signoff/nipcharge.toml` | 721 | 23.1 | 619 | 20.0 | 606 | 19.5 |
| all | 4763 | 145.4 | 3888 | 118.4 | 3653 | 111.9 |

The Liberty step of run O characterised sg13g2_dlhrq_1 in 16.5 CPU-minutes and sg13g2_dfrbp_1 in 23.3, as the program printed them. By the figures it printed for each arc, the constraint arcs took 8.6 and 13.8 CPU-minutes of those and the delay arcs 6.0 and 6.6. The rest, 1.9 and 2.9, went to the runs that follow the arcs, for input pin energy, capacitance and leakage, which it does not itemise. Run R's Liberty step took 13.3 and 21.7 CPU-minutes for the two cells. In the Qcrit sign-off the replay bench at both corners took 331 s in run O and 346 s in run R, and the planted faults 537 s and 621 s. In the Liberty sign-off the unseen, paths and mapping benches took 552 s and 544 s.

Run P timed the Qcrit fault group alone on two cores. It took 1578 s at commit 9f2777e, where three faults replayed both corners, and 1104 s at commit b8ac4d2, where they replay ss alone. Both figures include the replay that signoff runs on the clean build before the faults when the spec group is not part of the same run. `make qcrit` and the fault group together took 70.7 CPU-minutes at 9f2777e and 55.1 at b8ac4d2. At b8ac4d2 the three faults were caught by the ss rows with 6, 12 and 6 rows over.

Run Q gave the cost of one search at the grid's first point, both slews 18.6 ps, on one worker.

| Search | Commit | Wide bracket | Neighbour bracket 20 % off | Value |
|---|---|---|---|---|
| setup of sg13g2_dfrbp_1, D rising, halving to 0.5 ps | 9f2777e | 15 runs, 3.9 CPU-s | 9 runs, 2.0 CPU-s | 120.82 ps |
| the same, regula falsi to 0.1 ps | b8ac4d2 | 16 runs, 3.3 CPU-s | 10 runs, 2.3 CPU-s | 120.61 ps |
| hold of sg13g2_dlhrq_1, D rising, halving to 0.5 ps | 9f2777e | 15 runs, 1.9 CPU-s | 10 runs, 1.3 CPU-s | -90.23 ps |
| the same, halving to 0.1 ps | b8ac4d2 | 17 runs, 2.2 CPU-s | 12 runs, 1.7 CPU-s | -90.29 ps |

The CPU-seconds of one search vary by more than the difference of one run, as the two setup searches from the wide bracket show, so the runs are the firmer figure. On the committed axes each constraint point starts from its predicted bracket instead, and in run M the hold points took 10.2 to 10.7 runs a deck against 12.5 to 12.8 in run L, which started from the neighbour's bracket, and the setup points 9.2 to 9.8 against 10.7.

Run J's Liberty step took 57.8 CPU-minutes against 50.2 for the same runs in run H, so the CPU time of one run on this machine varies by about 15 %.
