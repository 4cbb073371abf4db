# Qcrit under the five histories at mos_tt, 27 C, 1.20 V

These figures are copied from `build/qcrit/qcrit.csv` of the CI run of commit d263f7f (`.ci/run` on a fresh clone, two cores, empty HOME), which ended in SIGNOFF PASS. The strike is the default 10 ps and 100 ps double exponential and the data output carries 10 fF. Each value is the middle of a final bracket of 0.1 fC or less, so the replay bound is 0.2 fC. Every running-clock row reached steady state after two data periods.

| Cell | Node | Stores | first | second | dss-2 | dss-50 | dss-98 | Spread |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhrq_1 | qint_b | 1 | 43.70 | 43.02 | 42.92 | 43.02 | 42.92 | 0.78 |
| sg13g2_dlhrq_1 | qint_b | 0 | 33.84 | 33.45 | 33.45 | 33.45 | 33.45 | 0.39 |
| sg13g2_dlhrq_1 | qint | 1 | 11.38 | 11.18 | 11.18 | 11.18 | 11.18 | 0.20 |
| sg13g2_dlhrq_1 | qint | 0 | 17.72 | 17.63 | 17.63 | 17.63 | 17.63 | 0.10 |
| sg13g2_dfrbp_1 | net2 | 1 | 17.24 | 17.04 | 17.04 | 17.04 | 17.04 | 0.20 |
| sg13g2_dfrbp_1 | net2 | 0 | 16.16 | 15.97 | 15.97 | 15.97 | 15.97 | 0.20 |
| sg13g2_dfrbp_1 | net5 | 1 | 16.65 | 16.36 | 16.36 | 16.36 | 16.36 | 0.29 |
| sg13g2_dfrbp_1 | net5 | 0 | 22.41 | 22.22 | 22.22 | 22.22 | 22.22 | 0.20 |
| sg13g2_dfrbp_1 | net6 | 1 | 11.87 | 11.67 | 11.67 | 11.67 | 11.67 | 0.20 |
| sg13g2_dfrbp_1 | net6 | 0 | 14.21 | 14.11 | 14.11 | 14.11 | 14.11 | 0.10 |
| sg13g2_dfrbp_1 | net4 | 1 | 52.78 | 51.81 | 51.90 | 51.81 | 51.90 | 0.98 |
| sg13g2_dfrbp_1 | net4 | 0 | 65.38 | 64.11 | 64.11 | 64.11 | 64.11 | 1.27 |

All values are in fC, and the spread is the greatest less the least value of the row.

## How much the histories differ, and why

In this bulk process the history moves Qcrit by at most 1.3 fC, or 2 % of the node's value. The second event and the three steady-state histories agree with one another within one bisection step, and each lies 0.1 to 1.3 fC below the first event. There is no floating body here to carry a charge from one cycle to the next, which is the history effect behind the body potentials that "Steady-state characterization of partially depleted SOI CMOS Gates" tabulates against duty cycle (section III).

The small offset comes from the internal nodes of the clocked stacks, which a DC point and a clock edge leave at different voltages. For net4 of sg13g2_dfrbp_1 storing 0, we ran a copy of its deck, at commit d263f7f, that prints every net at each history's strike instant. net9, the middle of the master's feedback pull-down XN5 and XN6, sits at 1.03 V after the DC point and at 0.81 V after a write. net3, the middle of the slave's feedback pull-up XP10 and XP11, sits at 1.16 V after the DC point and at 1.39 V, above VDD, after a write, which fits charge coupled in through XP11 from the clock edge while net3 floats. One write already leaves these nodes where the running clock keeps them, so the second event stands for the steady state at every duty cycle in this sample.

At `mos_ss` and 125 C the CI sample runs the first event only. Those rows are 8 to 18 % below their tt values, for example 10.21 fC for qint of sg13g2_dlhrq_1 storing 1 and 10.69 fC for net6 of sg13g2_dfrbp_1 storing 1.
