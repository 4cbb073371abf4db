# Qcrit of the CI sample at mos_tt, 27 C, 1.20 V

These figures are copied from `build/qcrit/qcrit.csv` of the CI run of commit c444faa (`.ci/run` on a fresh clone, two cores, empty HOME), which ended in SIGNOFF PASS. The strike is the default 10 ps and 100 ps double exponential, the data output carries 10 fF, and every row is the first-event history. Each value is the middle of a final bracket of 0.098 fC or less, so the replay bound is 0.2 fC.

## Storage nodes

| Cell | Node | Stores | Pins | Qcrit (fC) |
|---|---|---|---|---|
| sg13g2_dlhrq_1 | qint | 1 | D=0 GATE=0 RESET_B=1 | 11.38 |
| sg13g2_dlhrq_1 | qint | 0 | D=1 GATE=0 RESET_B=1 | 17.72 |
| sg13g2_dlhrq_1 | qint_b | 1 | D=1 GATE=0 RESET_B=1 | 43.70 |
| sg13g2_dlhrq_1 | qint_b | 0 | D=0 GATE=0 RESET_B=1 | 33.84 |
| sg13g2_dfrbp_1 | net6 | 1 | CLK=1 D=1 RESET_B=1 | 11.87 |
| sg13g2_dfrbp_1 | net6 | 0 | CLK=1 D=0 RESET_B=1 | 14.21 |
| sg13g2_dfrbp_1 | net4 | 1 | CLK=1 D=0 RESET_B=1 | 52.78 |
| sg13g2_dfrbp_1 | net4 | 0 | CLK=1 D=1 RESET_B=1 | 65.38 |
| sg13g2_dfrbp_1 | net5 | 1 | CLK=0 D=0 RESET_B=1 | 16.65 |
| sg13g2_dfrbp_1 | net5 | 0 | CLK=0 D=1 RESET_B=1 | 22.41 |
| sg13g2_dfrbp_1 | net2 | 1 | CLK=0 D=1 RESET_B=1 | 17.24 |
| sg13g2_dfrbp_1 | net2 | 0 | CLK=0 D=0 RESET_B=1 | 16.16 |

The weak side of each loop is the node driven by the clocked stage: qint of the latch and net6 of the master, both near 11.5 fC, while their partners behind full inverters (qint_b, net4) need two to five times as much.

## Nets that upset the output and recover

The storage scan found 20 such rows. The least charge per net is below; the table holds each net at every level, pin state and stored state where it upset the cell.

| Cell | Net | Least Qcrit (fC) |
|---|---|---|
| sg13g2_dlhrq_1 | GATE_B | 31.49 |
| sg13g2_dlhrq_1 | GATE_BB | 46.73 |
| sg13g2_dlhrq_1 | net116 | 70.07 |
| sg13g2_dlhrq_1 | net60 | 398.19 |
| sg13g2_dfrbp_1 | clkneg | 42.04 |
| sg13g2_dfrbp_1 | Db | 46.24 |
| sg13g2_dfrbp_1 | clkpos | 48.39 |
| sg13g2_dfrbp_1 | net4 (master open) | 89.80 |
| sg13g2_dfrbp_1 | net11 | 164.80 |

At this corner none of them sets the cell's least charge, but they stay in the table, because other corners and histories are not run yet.
