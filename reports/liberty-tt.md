# Liberty of the CI cells at tt

This report gives the accuracy of the written library, `nipcharge_tt`, which holds sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at `mos_tt`, 1.20 V and 25 C. Every figure names the run that made it. The runs were made on this machine on 2026-12-23.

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

Runs A to E made the library of the earlier commits. Run I chose the step caps of commit d98315d, and runs F to H made its library. Run H wrote the same unseen comparisons as run G, less the group that G's miss left out.

## Unseen points

The unseen bench compares the middle of every cell of every delay, transition and constraint table, and one point three quarters into the last interval of both axes, with a direct ngspice run. Run B found thirteen points of four groups or tables over the bound, and run G one more point, on a group that had passed run B with 1.88 ps to spare. These five are left out of the written library and stand in `signoff/pending` by name with their errors.

| Left out | Run | Points over the bound | Worst point |
|---|---|---|---|
| sg13g2_dfrbp_1 Q_N from RESET_B preset | B | 5 of 73 | rise_transition at 154.65 ps and 3.80 fF, -13.45 %, -6.77 ps |
| sg13g2_dfrbp_1 D from CLK hold_rising, fall_constraint | B | 6 of 65 | D slew 454.14 ps, CLK slew 1885.2 ps, -16.48 %, -3.75 ps |
| sg13g2_dfrbp_1 D from CLK setup_rising, fall_constraint | B | 1 of 81 | D slew 143.04 ps, CLK slew 796.35 ps, -20.81 %, -2.19 ps |
| sg13g2_dlhrq_1 GATE from GATE min_pulse_width | B | 1 of 7 | slew 49.71 ps, +7.02 %, +6.17 ps |
| sg13g2_dlhrq_1 RESET_B from GATE removal_falling | G | 1 of 55 | RESET_B slew 1885.2 ps, GATE slew 609.69 ps, table 5.00 ps against 3.00 ps, +2.00 ps |

The other 1561 points of run G lie within the bound, and so do the 1561 points of run H. The table gives the worst point of run H for each timing type and table kind as a share of its bound, 5 % or 2 ps, whichever is larger.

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
| setup_rising | rise_constraint | 49 | -2.14 | -1.81 | 0.43 |
| hold_rising | rise_constraint | 57 | +6.14 | +1.00 | 0.50 |
| setup_falling | rise_constraint | 31 | -2.44 | -2.54 | 0.49 |
| setup_falling | fall_constraint | 73 | -5.31 | -1.50 | 0.75 |
| hold_falling | rise_constraint | 37 | +2.14 | +3.79 | 0.43 |
| hold_falling | fall_constraint | 73 | +6.57 | +1.50 | 0.75 |
| recovery_rising | rise_constraint | 49 | -1.84 | -1.73 | 0.37 |
| removal_rising | rise_constraint | 49 | +2.14 | +1.90 | 0.43 |
| recovery_falling | rise_constraint | 49 | -4.18 | -1.00 | 0.50 |
| min_pulse_width | rise_constraint | 7 | +3.56 | +4.05 | 0.71 |
| min_pulse_width | fall_constraint | 15 | +3.56 | +5.54 | 0.71 |

A large per cent error can sit within the bound where the value is near zero. The misses lie at small values or where both slews are large. There the bisection's 0.5 ps resolution on the table value and on the direct run, and the bend between grid lines that refinement does not look at, add up to about the 2 ps bound. The miss of run G came with the new step cap and brackets of the constraint decks, which moved that table's grid values by 0.48 ps at most against the library of the CI of commit e26e3c9.

## Added points

Run H added 69 points to the axes of sg13g2_dfrbp_1 and 48 to those of sg13g2_dlhrq_1, most of them on constraint tables at slews below 0.5 ns. The command prints each point with the midpoint error that asked for it. For example, the setup of sg13g2_dfrbp_1 for D rising gained a CLK slew of 267.5 ps because at a D slew of 18.6 ps the midpoint lay 16 ps below the line (DR18).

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

One setup bisection of sg13g2_dfrbp_1 at 18.6 ps slews, from a bracket 20 % off, took 9 runs and 2.3 CPU-seconds in the test `one_bisection_costs` at commit d98315d, and from the wide bracket 15 runs and 2.9 CPU-seconds. In run F the constraint arcs of sg13g2_dlhrq_1 took 9.9 CPU-minutes and those of sg13g2_dfrbp_1 21.1, against 15.6 and 33.2 in the clean-clone CI of commit e26e3c9 on eight cores. Run G took 21.2 CPU-minutes of user time, against 50.3 for run B. Run H, the whole CI on two cores, took 4763 s, and run J 5265 s with the same unseen comparisons and grid points, so CI does not fit 60 minutes on two cores (`spec:C3:ci-time`). Run J's Liberty step took 57.8 CPU-minutes against 50.2 for the same runs in H, so the CPU time of one run on this machine varies by about 15 %.

| Step of run H | Seconds | CPU-minutes |
|---|---|---|
| `make build` | 70 | 2.0 |
| `make test` | 298 | 7.6 |
| `make qcrit` | 554 | 17.2 |
| `make liberty-check` | 1673 | 50.2 |
| `make liberty-tests`, `findings-ci`, `crosscheck` | 28 | 0.5 |
| `signoff run signoff/qcrit.toml` | 1418 | 44.8 |
| `signoff run signoff/nipcharge.toml` | 721 | 23.1 |
| all | 4763 | 145.4 |

The Liberty sample costs 73 of the 145 CPU-minutes. The Qcrit sign-off costs 45, because three of its planted faults run the whole replay bench at both corners again, as their spec rows need, and five rebuild the program. The CPU-minutes are user and system time from the shell's `times`, as `.ci/run` prints them.
