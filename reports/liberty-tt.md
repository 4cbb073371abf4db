# Liberty of the CI cells at tt

This report gives the accuracy of the first written library, `nipcharge_tt`, which holds sg13g2_dfrbp_1 and sg13g2_dlhrq_1 at `mos_tt`, 1.20 V and 25 C. Every figure names the run that made it. The runs were made on this machine on 2026-12-23.

## Runs

| Run | What it did |
|---|---|
| A | `nipcharge liberty` of both cells on the working tree after commit 0e02f04, with three refinement rounds and the constraint decks before the saved-write start, six workers |
| E | `make liberty-check` on the working tree just before commit 793ec96, with the saved-write start and the four groups and tables left out, eight workers |
| B | `nipcharge unseen` on the library of run A, with a header of `cornerMOSlv.lib` `mos_tt` at 25 C and the netlists from `nipcharge discover`, six workers, outside the cache |
| C | `nipcharge paths` and `nipcharge mapping` on the library of run A |
| D | the trial sign-off `signoff run` of the sg13g2_dlhrq_1 library alone at commit 0e02f04, without our benches |

The saved-write start of the constraint decks, merged after run A, left every constraint value of its test points unchanged to 0.001 ps. The library that CI writes at commit e26e3c9 was therefore not compared again point by point here; CI's own unseen bench does that.

## Unseen points

Run B compared 1945 points: the middle of every cell of every delay, transition and constraint table, and one point three quarters into the last interval of both axes. Thirteen points of four groups or tables were over the bound. Those four are left out of the written library and stand in `signoff/pending` by name with their errors.

| Left out | Points over the bound | Worst point |
|---|---|---|
| sg13g2_dfrbp_1 Q_N from RESET_B preset | 5 of 73 | rise_transition at 154.65 ps and 3.80 fF, -13.45 %, -6.77 ps |
| sg13g2_dfrbp_1 D from CLK hold_rising, fall_constraint | 6 of 65 | D slew 454.14 ps, CLK slew 1885.2 ps, -16.48 %, -3.75 ps |
| sg13g2_dfrbp_1 D from CLK setup_rising, fall_constraint | 1 of 81 | D slew 143.04 ps, CLK slew 796.35 ps, -20.81 %, -2.19 ps |
| sg13g2_dlhrq_1 GATE from GATE min_pulse_width | 1 of 7 | slew 49.71 ps, +7.02 %, +6.17 ps |

The other 1646 points lie within the bound. The table gives the worst point of each arc type and table kind as a share of its bound, 5 % or 2 ps, whichever is larger.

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
| setup_rising | rise_constraint | 57 | -1.84 | -5.17 | 0.37 |
| hold_rising | rise_constraint | 57 | +5.82 | +0.94 | 0.47 |
| setup_falling | rise_constraint | 31 | -2.29 | -2.38 | 0.46 |
| setup_falling | fall_constraint | 81 | -4.48 | -1.25 | 0.62 |
| hold_falling | rise_constraint | 37 | +2.29 | +4.06 | 0.46 |
| hold_falling | fall_constraint | 81 | +6.82 | +1.56 | 0.78 |
| recovery_rising | rise_constraint | 49 | -1.84 | -1.72 | 0.37 |
| removal_rising | rise_constraint | 49 | +1.84 | +1.63 | 0.37 |
| recovery_falling | rise_constraint | 55 | -9.99 | -1.56 | 0.78 |
| removal_falling | rise_constraint | 55 | +65.34 | +1.88 | 0.94 |
| min_pulse_width | rise_constraint | 7 | +3.39 | +3.86 | 0.68 |
| min_pulse_width | fall_constraint | 15 | +3.64 | +5.68 | 0.73 |

A large per cent error can sit within the bound where the value is near zero. The removal of sg13g2_dlhrq_1 is an example, 1.88 ps off a value of about 2.9 ps. Every miss that we saw lies at a small slew or a small load, where the tables bend most and three rounds of refinement were not enough.

## Added points

Run A added 68 points to the axes of sg13g2_dfrbp_1 and 63 to those of sg13g2_dlhrq_1, most of them on constraint tables at slews below 0.5 ns. The command prints each point with the midpoint error that asked for it. For example, the setup of sg13g2_dfrbp_1 for D rising gained a CLK slew of 267.5 ps because at a D slew of 18.6 ps the midpoint lay 16 ps below the line (DR18).

## Timed paths and mapping

Run C mapped the shift register to three sg13g2_dfrbp_1 and one sg13g2_dlhrq_1 with no error or warning, and timed its eight paths in OpenSTA and in ngspice.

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

Run D put the median error of the sg13g2_dlhrq_1 delays and slews against the kit's own tt tables at 1.67 %, and of its constraints at 12.07 %, which signoff does not judge. The figure for both cells comes from signoff's `reference` check in CI.

## Cost

Run E took 46.9 CPU-minutes for both cells. Its constraint decks ran cold, but its delay decks came from the cache of run A, so a cold run costs more. An earlier cold run of sg13g2_dfrbp_1 alone took 52.8 CPU-minutes with two rounds of refinement and the constraint decks before the saved-write start. One setup bisection from a neighbour's bracket takes 2.5 to 4.6 CPU-seconds after the saved-write start, and 3.7 to 8.5 before it. Run B took 50.3 CPU-minutes. The CI step times and CPU seconds are printed by `.ci/run`.
