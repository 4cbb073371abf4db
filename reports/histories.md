# Qcrit under the five histories at mos_tt, 27 C, 1.20 V

The table below is printed by `python/histories_table.py` from `build/qcrit-all/qcrit.csv` of `make qcrit-all`, run on four cores (`taskset -c 0-3`, `WORKERS=4`) with the program of commit 3e9e280, in which the settling time that places the strike counts fully driven nets only (review findings DR28 and DR33). The strike is the default 10 ps and 100 ps double exponential and the data output carries 10 fF. Each value is the middle of a final bracket of 0.1 fC or less, so the replay bound is 0.2 fC. All 393 rows gave a value and `build/qcrit-all/misses.csv` is empty. Most running-clock rows reached steady state after two data periods. The rows of sg13g2_sdfbbp_1 with SCE at 0, which D writes, took seven or eight. There net5, the node between XN4 and XN5 of the scan mux, floats with SCE and SCD at 0, and its sample moves by more than the 1 mV tolerance for the first six periods.

| Cell | Node | Stores | first | second | dss-2 | dss-50 | dss-98 | Spread |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | net2 | 1 | 17.24 | 16.99 | 16.99 | 16.99 | 16.99 | 0.25 |
| sg13g2_dfrbp_1 | net2 | 0 | 16.16 | 15.94 | 15.94 | 15.94 | 15.94 | 0.23 |
| sg13g2_dfrbp_1 | net5 | 1 | 16.65 | 16.36 | 16.36 | 16.36 | 16.36 | 0.30 |
| sg13g2_dfrbp_1 | net5 | 0 | 22.41 | 22.19 | 22.19 | 22.19 | 22.19 | 0.22 |
| sg13g2_dfrbp_1 | net6 | 1 | 11.87 | 11.59 | 11.59 | 11.59 | 11.59 | 0.28 |
| sg13g2_dfrbp_1 | net6 | 0 | 14.21 | 14.03 | 14.03 | 14.03 | 14.03 | 0.18 |
| sg13g2_dfrbp_1 | net4 | 1 | 52.78 | 51.66 | 51.66 | 51.66 | 51.66 | 1.13 |
| sg13g2_dfrbp_1 | net4 | 0 | 65.38 | 63.87 | 63.87 | 63.87 | 63.87 | 1.51 |
| sg13g2_dfrbp_2 | net2 | 1 | 17.53 | 17.33 | 17.33 | 17.33 | 17.33 | 0.20 |
| sg13g2_dfrbp_2 | net2 | 0 | 16.26 | 16.03 | 16.03 | 16.03 | 16.03 | 0.23 |
| sg13g2_dfrbp_2 | net5 | 1 | 18.80 | 18.51 | 18.51 | 18.51 | 18.51 | 0.29 |
| sg13g2_dfrbp_2 | net5 | 0 | 24.66 | 24.40 | 24.40 | 24.40 | 24.40 | 0.26 |
| sg13g2_dfrbp_2 | net6 | 1 | 11.96 | 11.77 | 11.77 | 11.77 | 11.77 | 0.19 |
| sg13g2_dfrbp_2 | net6 | 0 | 14.31 | 14.12 | 14.12 | 14.12 | 14.12 | 0.18 |
| sg13g2_dfrbp_2 | net4 | 1 | 54.15 | 52.99 | 52.99 | 52.99 | 52.99 | 1.16 |
| sg13g2_dfrbp_2 | net4 | 0 | 66.75 | 65.20 | 65.20 | 65.20 | 65.20 | 1.55 |
| sg13g2_sdfbbp_1 | pre_q | 1 | 30.32 | 29.94 | 29.94 | 29.94 | 29.94 | 0.38 |
| sg13g2_sdfbbp_1 | pre_q | 0 | 38.92 | 38.32 | 38.32 | 38.32 | 38.32 | 0.60 |
| sg13g2_sdfbbp_1 | DbbLatch2 | 1 | 12.16 | 11.96 | 11.96 | 11.96 | 11.96 | 0.20 |
| sg13g2_sdfbbp_1 | DbbLatch2 | 0 | 18.21 | 18.00 | 18.00 | 18.00 | 18.00 | 0.21 |
| sg13g2_sdfbbp_1 | DbbTG | 1 | 10.99 | 10.66 | 10.66 | 10.66 | 10.66 | 0.33 |
| sg13g2_sdfbbp_1 | DbbTG | 0 | 17.24 | 17.05 | 17.05 | 17.05 | 17.05 | 0.19 |
| sg13g2_sdfbbp_1 | DbLatchM | 1 | 21.44 | 21.01 | 21.01 | 21.01 | 21.01 | 0.42 |
| sg13g2_sdfbbp_1 | DbLatchM | 0 | 25.34 | 24.82 | 24.82 | 24.82 | 24.82 | 0.53 |
| sg13g2_dlhrq_1 | qint_b | 1 | 43.70 | 42.87 | 42.87 | 42.87 | 42.87 | 0.84 |
| sg13g2_dlhrq_1 | qint_b | 0 | 33.84 | 33.34 | 33.34 | 33.34 | 33.34 | 0.50 |
| sg13g2_dlhrq_1 | qint | 1 | 11.38 | 11.20 | 11.20 | 11.20 | 11.20 | 0.18 |
| sg13g2_dlhrq_1 | qint | 0 | 17.72 | 17.59 | 17.59 | 17.59 | 17.59 | 0.14 |
| sg13g2_dllrq_1 | qint | 1 | 11.38 | 11.20 | 11.20 | 11.20 | 11.20 | 0.18 |
| sg13g2_dllrq_1 | qint | 0 | 17.72 | 17.52 | 17.52 | 17.52 | 17.52 | 0.20 |
| sg13g2_dllrq_1 | qint_b | 1 | 43.60 | 42.84 | 42.84 | 42.84 | 42.84 | 0.76 |
| sg13g2_dllrq_1 | qint_b | 0 | 33.84 | 33.34 | 33.34 | 33.34 | 33.34 | 0.50 |
| sg13g2_slgcp_1 | net6 | 1 | 10.89 | 10.73 | 10.73 | 10.73 | 10.73 | 0.16 |
| sg13g2_slgcp_1 | net6 | 0 | 17.04 | 16.97 | 16.97 | 16.97 | 16.97 | 0.07 |
| sg13g2_slgcp_1 | int_GATE | 1 | 47.41 | 46.49 | 46.49 | 46.49 | 46.49 | 0.92 |
| sg13g2_slgcp_1 | int_GATE | 0 | 54.35 | 53.27 | 53.27 | 53.27 | 53.27 | 1.08 |

All values are in fC, and the spread is the greatest less the least value of the row.

## Cost of the table and its sign-off

| Step | Decks | Rows | Runs | Wall | CPU |
|---|---|---|---|---|---|
| `nipcharge qcrit` in `make qcrit-all` | 205 scan decks and 249 Qcrit decks | 393 | 3852 struck bisection runs and 393 unstruck ones | 2472 s | 150.8 CPU-minutes |
| `signoff run signoff/qcrit-27c.toml` in `make qcrit-all` | 205 scan decks and 249 replay decks | 393 replayed | 2600 scan strikes and 786 replay strikes | 1430 s | 101.2 CPU-minutes |

The table comes from a first `make qcrit-all` on four cores. Its CPU time is that of the make process's finished children when `nipcharge qcrit` ended, read from `/proc`, and its wall time runs from the start of `make qcrit-all`. The sign-off of that run stopped after its scans and before any replay, because the replay decks could not yet read the cell through the netlist that signoff hands them, which only includes the cells' files. With that mended in commit 2da79ab, a second `make qcrit-all` on six cores (`taskset -c 0-5`) took the table from the cache in 2.3 CPU-seconds, byte for byte the same, and ended in SIGNOFF PASS of `signoff/qcrit-27c.toml`, with its seven spec rows passed. The replay struck every row at its value less the bound without a flip and at its value plus the bound with one, and its own scan left no storage node unmarked and no marked net outside a discovered loop. The sign-off's CPU time is that of the second run less the table's. The struck runs of the table are the sum of the `iterations` column. Each deck also runs the clock-to-Q writes, each history once without a strike, and the detection runs of a running clock, which neither count includes.

## How far each row moved against the table of commit 2f85c9c

We ran `nipcharge qcrit` of commit 2f85c9c again in a worktree of its own, on four other cores with the same sample, which took 2454 s and 152.9 CPU-minutes. Its storage values equal those of the table that this report held before, to the two decimals shown. Below is the new value less the old one, row by row, as `python/histories_table.py` prints it with `--against` and the older table, and `new` marks the four rows that failed there.

| Cell | Node | Stores | first | second | dss-2 | dss-50 | dss-98 |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | net2 | 1 | +0.00 | -0.06 | -0.06 | -0.06 | -0.06 |
| sg13g2_dfrbp_1 | net2 | 0 | +0.00 | -0.06 | -0.06 | -0.06 | -0.06 |
| sg13g2_dfrbp_1 | net5 | 1 | +0.00 | -0.06 | -0.06 | -0.06 | -0.06 |
| sg13g2_dfrbp_1 | net5 | 0 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| sg13g2_dfrbp_1 | net6 | 1 | +0.00 | -0.09 | -0.09 | -0.09 | -0.09 |
| sg13g2_dfrbp_1 | net6 | 0 | +0.00 | -0.05 | -0.05 | -0.05 | -0.05 |
| sg13g2_dfrbp_1 | net4 | 1 | +0.00 | -0.17 | -0.17 | -0.17 | -0.26 |
| sg13g2_dfrbp_1 | net4 | 0 | +0.00 | -0.21 | -0.21 | -0.21 | -0.21 |
| sg13g2_dfrbp_2 | net2 | 1 | +0.00 | -0.06 | -0.06 | +0.00 | +0.00 |
| sg13g2_dfrbp_2 | net2 | 0 | +0.00 | -0.06 | -0.06 | -0.06 | -0.06 |
| sg13g2_dfrbp_2 | net5 | 1 | +0.00 | -0.07 | -0.07 | -0.07 | -0.07 |
| sg13g2_dfrbp_2 | net5 | 0 | +0.00 | -0.08 | -0.08 | -0.08 | -0.08 |
| sg13g2_dfrbp_2 | net6 | 1 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| sg13g2_dfrbp_2 | net6 | 0 | +0.00 | -0.05 | -0.05 | -0.05 | -0.05 |
| sg13g2_dfrbp_2 | net4 | 1 | +0.00 | -0.26 | -0.18 | -0.18 | -0.26 |
| sg13g2_dfrbp_2 | net4 | 0 | +0.00 | -0.21 | -0.21 | -0.27 | -0.21 |
| sg13g2_sdfbbp_1 | pre_q | 1 | +0.00 | -0.05 | -0.05 | -0.05 | -0.05 |
| sg13g2_sdfbbp_1 | pre_q | 0 | +0.00 | -0.06 | -0.06 | -0.06 | new |
| sg13g2_sdfbbp_1 | DbbLatch2 | 1 | +0.00 | +0.00 | +0.00 | +0.00 | new |
| sg13g2_sdfbbp_1 | DbbLatch2 | 0 | +0.00 | -0.06 | -0.06 | +0.00 | +0.00 |
| sg13g2_sdfbbp_1 | DbbTG | 1 | +0.00 | -0.08 | -0.08 | -0.08 | -0.08 |
| sg13g2_sdfbbp_1 | DbbTG | 0 | +0.00 | +0.00 | new | +0.00 | +0.00 |
| sg13g2_sdfbbp_1 | DbLatchM | 1 | +0.00 | -0.07 | new | -0.07 | -0.07 |
| sg13g2_sdfbbp_1 | DbLatchM | 0 | +0.00 | -0.09 | -0.09 | -0.09 | -0.09 |
| sg13g2_dlhrq_1 | qint_b | 1 | +0.00 | -0.07 | -0.07 | -0.07 | -0.07 |
| sg13g2_dlhrq_1 | qint_b | 0 | +0.00 | -0.06 | -0.11 | -0.11 | -0.06 |
| sg13g2_dlhrq_1 | qint | 1 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| sg13g2_dlhrq_1 | qint | 0 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| sg13g2_dllrq_1 | qint | 1 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| sg13g2_dllrq_1 | qint | 0 | +0.00 | -0.06 | -0.06 | -0.06 | -0.06 |
| sg13g2_dllrq_1 | qint_b | 1 | +0.00 | -0.14 | -0.07 | -0.07 | -0.07 |
| sg13g2_dllrq_1 | qint_b | 0 | +0.00 | -0.06 | -0.06 | -0.06 | -0.06 |
| sg13g2_slgcp_1 | net6 | 1 | +0.00 | -0.08 | -0.08 | -0.08 | -0.08 |
| sg13g2_slgcp_1 | net6 | 0 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| sg13g2_slgcp_1 | int_GATE | 1 | +0.00 | -0.15 | -0.15 | -0.15 | -0.15 |
| sg13g2_slgcp_1 | int_GATE | 0 | +0.00 | -0.18 | -0.18 | -0.18 | -0.18 |

- storage: 176 rows in both tables, the largest move -0.2685 fC at sg13g2_dfrbp_2 net4=0 [CLK=1 D=1 RESET_B=1] dss-50
- upset: 149 rows in both tables, none moved
- glitch: 64 rows in both tables, none moved
- rows in the new table only: 4; in the older table only: 0

The first history and every upset and glitch row, which run the first history alone, did not move at all. There the strike follows 200 ps after the DC point, and nothing creeps before it. Every later-history storage row moved down or stayed, by up to 0.27 fC, and 11 of the 140 rows in both tables moved by more than the 0.2 fC bound, all of them on net4 of sg13g2_dfrbp_1 and sg13g2_dfrbp_2. The strike now comes within about 1 ns of the closing edge, where before it waited for the floating and weakly driven stack nodes to stop moving. With the earlier strike the second event and the three steady-state histories give the same value to four decimals in every row, where before they differed by up to one step of the narrow bracket.

## The four rows of sg13g2_sdfbbp_1

These rows failed the window rule at commit 2f85c9c, because the check window of 1.8 ns ended less than 200 ps before the next pin edge of the 4 ns short phase. With the driven nets alone counted, the strike comes 1.09 ns earlier in the dss-98 rows and 1.15 ns earlier in the dss-2 rows. The margin is the time from the end of the check window to the next pin edge, and the rule asks for 200 ps.

| Row | Window end at 2f85c9c | Margin | Window end now | Margin | Qcrit now |
|---|---|---|---|---|---|
| pre_q storing 0, dss-98 | 1001.93 ns | 45 ps | 1000.842 ns | 1133 ps | 38.32 fC |
| DbbLatch2 storing 1, dss-98 | 1001.93 ns | 45 ps | 1000.842 ns | 1133 ps | 11.96 fC |
| DbbTG storing 0, dss-2 | 3401.78 ns | 195 ps | 3400.630 ns | 1345 ps | 17.05 fC |
| DbLatchM storing 1, dss-2 | 3401.78 ns | 195 ps | 3400.630 ns | 1345 ps | 21.01 fC |

The next pin edge is at 1001.975 ns and 3401.975 ns. The table keeps the nets left out of each row with their voltage at the strike. In DbLatchM storing 1 at dss-2 they are net1 at 0.427 V and net10 at 0.431 V, the p-channel stack nodes of DR33, and net5 and net6, which float. In the dss-98 rows net2 and net3 sit at 0.447 and 0.448 V, a threshold above the low level of Db, which p-channel devices pass to them.

## How much the histories differ, and why

In this bulk process the history moves Qcrit by at most 1.55 fC (net4 of sg13g2_dfrbp_2 storing 0) and by at most 3.0 % of the node's value (DbbTG of sg13g2_sdfbbp_1 storing 1), over all six cells. The second event and the three steady-state histories agree with one another, and each lies 0.07 to 1.55 fC below the first event. There is no floating body here to carry a charge from one cycle to the next, which is the history effect behind the body potentials that "Steady-state characterization of partially depleted SOI CMOS Gates" tabulates against duty cycle (section III).

The small offset comes from the internal nodes of the clocked stacks, which a DC point and a clock edge leave at different voltages. For net4 of sg13g2_dfrbp_1 storing 0, the table now prints the two nets that the settling time leaves out. net9, the middle of the master's feedback pull-down XN5 and XN6, sits at 1.03 V after the DC point and at 0.77 V at the strike after a write. net3, the middle of the slave's feedback pull-up XP10 and XP11, sits at 1.16 V after the DC point and at 1.40 V, above VDD, after a write, which fits charge coupled in through XP11 from the clock edge while net3 floats. One write already leaves these nodes where the running clock keeps them, so the second event stands for the steady state at every duty cycle in this table.

At `mos_ss` and 125 C the CI sample runs the first event only. In the CI run of commit d263f7f those rows are 8 to 18 % below their tt values, for example 10.21 fC for qint of sg13g2_dlhrq_1 storing 1 and 10.69 fC for net6 of sg13g2_dfrbp_1 storing 1.

## What the clock gate's rows mean for its clock

sg13g2_slgcp_1 stores its enable on `int_GATE`, and its storage rows say how much charge it takes to flip that enable during the CLK high phase, 46.49 fC for a stored 1 under the running clock. A flipped enable stops or starts GCLK from the next cycle on, so every register behind the gate misses or gains one clock pulse at least.

The glitch rows say more, because GCLK drives clock pins directly. Any strike that takes GCLK across mid-rail, however briefly, is an extra clock edge for every register behind the gate. The least glitch charge, under the first history, is 10.89 fC on net6 and 11.08 fC on net7 with the enable at 0, 17.33 fC on net4 and 26.71 fC on net5 with the enable at 1, and 32.47 fC on net2 while CLK is low, when GCLK should be quiet. A strike on `int_GATE` itself glitches GCLK from 46.24 fC, below the 47.41 fC that flips the stored 1, so for the clock it drives the gate's own storage node matters first as a glitch source. `reports/findings.md` lists the least glitch charge of each net.

