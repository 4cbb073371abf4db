# Qcrit under the five histories at mos_tt, 27 C, 1.20 V

The table below is printed by `python/histories_table.py` from `build/qcrit-all/qcrit.csv` of `make qcrit-all`, run on six cores on the working tree of commit 2f85c9c while its saved-state parts, which `make qcrit-all` does not use, were still being written. In that code each clocked history writes the row through the data pin that the row's own pins select. The strike is the default 10 ps and 100 ps double exponential and the data output carries 10 fF. Each value is the middle of a final bracket of 0.1 fC or less, so the replay bound is 0.2 fC. Most running-clock rows reached steady state after two data periods. The rows of sg13g2_sdfbbp_1 with SCE at 0, which D writes, took seven or eight. There net5, the node between XN4 and XN5 of the scan mux, floats with SCE and SCD at 0. In the deck of pre_q storing 1 its sample moved by 1.59 mV from the first to the second data period and by less each period after, and the move first fell below the 1 mV tolerance at the seventh. A `miss` is a row in `build/qcrit-all/misses.csv`. The four misses of sg13g2_sdfbbp_1 are dss rows whose check window would end less than 200 ps before the next pin edge of the 4 ns short phase, and `signoff/pending` lists them.

| Cell | Node | Stores | first | second | dss-2 | dss-50 | dss-98 | Spread |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | net2 | 1 | 17.24 | 17.05 | 17.05 | 17.05 | 17.05 | 0.19 |
| sg13g2_dfrbp_1 | net2 | 0 | 16.16 | 15.99 | 15.99 | 15.99 | 15.99 | 0.17 |
| sg13g2_dfrbp_1 | net5 | 1 | 16.65 | 16.41 | 16.41 | 16.41 | 16.41 | 0.24 |
| sg13g2_dfrbp_1 | net5 | 0 | 22.41 | 22.19 | 22.19 | 22.19 | 22.19 | 0.22 |
| sg13g2_dfrbp_1 | net6 | 1 | 11.87 | 11.68 | 11.68 | 11.68 | 11.68 | 0.19 |
| sg13g2_dfrbp_1 | net6 | 0 | 14.21 | 14.08 | 14.08 | 14.08 | 14.08 | 0.13 |
| sg13g2_dfrbp_1 | net4 | 1 | 52.78 | 51.83 | 51.83 | 51.83 | 51.91 | 0.96 |
| sg13g2_dfrbp_1 | net4 | 0 | 65.38 | 64.08 | 64.08 | 64.08 | 64.08 | 1.30 |
| sg13g2_dfrbp_2 | net2 | 1 | 17.53 | 17.39 | 17.39 | 17.33 | 17.33 | 0.20 |
| sg13g2_dfrbp_2 | net2 | 0 | 16.26 | 16.09 | 16.09 | 16.09 | 16.09 | 0.17 |
| sg13g2_dfrbp_2 | net5 | 1 | 18.80 | 18.58 | 18.58 | 18.58 | 18.58 | 0.22 |
| sg13g2_dfrbp_2 | net5 | 0 | 24.66 | 24.48 | 24.48 | 24.48 | 24.48 | 0.17 |
| sg13g2_dfrbp_2 | net6 | 1 | 11.96 | 11.77 | 11.77 | 11.77 | 11.77 | 0.19 |
| sg13g2_dfrbp_2 | net6 | 0 | 14.31 | 14.18 | 14.18 | 14.18 | 14.18 | 0.13 |
| sg13g2_dfrbp_2 | net4 | 1 | 54.15 | 53.25 | 53.17 | 53.17 | 53.25 | 0.98 |
| sg13g2_dfrbp_2 | net4 | 0 | 66.75 | 65.42 | 65.42 | 65.47 | 65.42 | 1.33 |
| sg13g2_sdfbbp_1 | pre_q | 1 | 30.32 | 29.99 | 29.99 | 29.99 | 29.99 | 0.33 |
| sg13g2_sdfbbp_1 | pre_q | 0 | 38.92 | 38.38 | 38.38 | 38.38 | miss | 0.54 |
| sg13g2_sdfbbp_1 | DbbLatch2 | 1 | 12.16 | 11.96 | 11.96 | 11.96 | miss | 0.20 |
| sg13g2_sdfbbp_1 | DbbLatch2 | 0 | 18.21 | 18.07 | 18.07 | 18.00 | 18.00 | 0.21 |
| sg13g2_sdfbbp_1 | DbbTG | 1 | 10.99 | 10.74 | 10.74 | 10.74 | 10.74 | 0.25 |
| sg13g2_sdfbbp_1 | DbbTG | 0 | 17.24 | 17.05 | miss | 17.05 | 17.05 | 0.19 |
| sg13g2_sdfbbp_1 | DbLatchM | 1 | 21.44 | 21.09 | miss | 21.09 | 21.09 | 0.35 |
| sg13g2_sdfbbp_1 | DbLatchM | 0 | 25.34 | 24.90 | 24.90 | 24.90 | 24.90 | 0.44 |
| sg13g2_dlhrq_1 | qint_b | 1 | 43.70 | 42.94 | 42.94 | 42.94 | 42.94 | 0.76 |
| sg13g2_dlhrq_1 | qint_b | 0 | 33.84 | 33.39 | 33.45 | 33.45 | 33.39 | 0.44 |
| sg13g2_dlhrq_1 | qint | 1 | 11.38 | 11.20 | 11.20 | 11.20 | 11.20 | 0.18 |
| sg13g2_dlhrq_1 | qint | 0 | 17.72 | 17.59 | 17.59 | 17.59 | 17.59 | 0.14 |
| sg13g2_dllrq_1 | qint | 1 | 11.38 | 11.20 | 11.20 | 11.20 | 11.20 | 0.18 |
| sg13g2_dllrq_1 | qint | 0 | 17.72 | 17.59 | 17.59 | 17.59 | 17.59 | 0.14 |
| sg13g2_dllrq_1 | qint_b | 1 | 43.60 | 42.98 | 42.91 | 42.91 | 42.91 | 0.69 |
| sg13g2_dllrq_1 | qint_b | 0 | 33.84 | 33.39 | 33.39 | 33.39 | 33.39 | 0.44 |
| sg13g2_slgcp_1 | net6 | 1 | 10.89 | 10.81 | 10.81 | 10.81 | 10.81 | 0.08 |
| sg13g2_slgcp_1 | net6 | 0 | 17.04 | 16.97 | 16.97 | 16.97 | 16.97 | 0.07 |
| sg13g2_slgcp_1 | int_GATE | 1 | 47.41 | 46.65 | 46.65 | 46.65 | 46.65 | 0.77 |
| sg13g2_slgcp_1 | int_GATE | 0 | 54.35 | 53.45 | 53.45 | 53.45 | 53.45 | 0.90 |

All values are in fC, and the spread is the greatest less the least value of the row.

## How much the histories differ, and why

In this bulk process the history moves Qcrit by at most 1.33 fC, or 2.2 % of the node's value, over all six cells. The second event and the three steady-state histories agree with one another within one bisection step of the narrow bracket, and each lies 0.07 to 1.33 fC below the first event. There is no floating body here to carry a charge from one cycle to the next, which is the history effect behind the body potentials that "Steady-state characterization of partially depleted SOI CMOS Gates" tabulates against duty cycle (section III).

The small offset comes from the internal nodes of the clocked stacks, which a DC point and a clock edge leave at different voltages. For net4 of sg13g2_dfrbp_1 storing 0, we ran a copy of its deck, at commit d263f7f, that prints every net at each history's strike instant. net9, the middle of the master's feedback pull-down XN5 and XN6, sits at 1.03 V after the DC point and at 0.81 V after a write. net3, the middle of the slave's feedback pull-up XP10 and XP11, sits at 1.16 V after the DC point and at 1.39 V, above VDD, after a write, which fits charge coupled in through XP11 from the clock edge while net3 floats. One write already leaves these nodes where the running clock keeps them, so the second event stands for the steady state at every duty cycle in this table.

At `mos_ss` and 125 C the CI sample runs the first event only. In the CI run of commit d263f7f those rows are 8 to 18 % below their tt values, for example 10.21 fC for qint of sg13g2_dlhrq_1 storing 1 and 10.69 fC for net6 of sg13g2_dfrbp_1 storing 1.

## What the clock gate's rows mean for its clock

sg13g2_slgcp_1 stores its enable on `int_GATE`, and its storage rows say how much charge it takes to flip that enable during the CLK high phase, 46.65 fC for a stored 1 under the running clock. A flipped enable stops or starts GCLK from the next cycle on, so every register behind the gate misses or gains one clock pulse at least.

The glitch rows say more, because GCLK drives clock pins directly. Any strike that takes GCLK across mid-rail, however briefly, is an extra clock edge for every register behind the gate. The least glitch charge, under the first history, is 10.89 fC on net6 and 11.08 fC on net7 with the enable at 0, 17.33 fC on net4 and 26.71 fC on net5 with the enable at 1, and 32.47 fC on net2 while CLK is low, when GCLK should be quiet. A strike on `int_GATE` itself glitches GCLK from 46.24 fC, below the 47.41 fC that flips the stored 1, so for the clock it drives the gate's own storage node matters first as a glitch source. `reports/findings.md` lists the least glitch charge of each net.

