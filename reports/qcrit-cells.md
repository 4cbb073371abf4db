# Qcrit of the other four cells at mos_tt, 27 C, 1.20 V

These figures are copied from `build/qcrit-cells/qcrit.csv` of `make qcrit-cells`, run on the sources of commit 7e83d7f outside CI. The table has 153 rows and its misses file none. The strike is the default 10 ps and 100 ps double exponential, the data output carries 10 fF, and every row is the first-event history. Every final bracket is 0.098 fC wide or less, so the replay bound is 0.2 fC as in the CI sample. signoff's replay bench does not replay these rows yet; `signoff/pending` says so.

`make qcrit-cells` run again on the sources of commit b1581aa gave the same storage values for sg13g2_dfrbp_2, sg13g2_sdfbbp_1 and sg13g2_dllrq_1 to two decimals, with 136 rows in all. Every row of sg13g2_slgcp_1 missed there, because the settling window, which since commit d263f7f takes the clock-to-Q delay of the writes through the output loop, found GCLK rising 4.1 ns after the write edge, at the next rising CLK edge. The sg13g2_slgcp_1 figures below are those of commit 7e83d7f, and `signoff/pending` lists the misses under `spec:R1:cells`.

## Storage nodes

| Cell | Node | Stores | Pins | Qcrit (fC) |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | net2 | 1 | CLK=0 D=1 RESET_B=1 | 17.53 |
| sg13g2_dfrbp_2 | net2 | 0 | CLK=0 D=0 RESET_B=1 | 16.26 |
| sg13g2_dfrbp_2 | net5 | 1 | CLK=0 D=0 RESET_B=1 | 18.80 |
| sg13g2_dfrbp_2 | net5 | 0 | CLK=0 D=1 RESET_B=1 | 24.66 |
| sg13g2_dfrbp_2 | net6 | 1 | CLK=1 D=1 RESET_B=1 | 11.96 |
| sg13g2_dfrbp_2 | net6 | 0 | CLK=1 D=0 RESET_B=1 | 14.31 |
| sg13g2_dfrbp_2 | net4 | 1 | CLK=1 D=0 RESET_B=1 | 54.15 |
| sg13g2_dfrbp_2 | net4 | 0 | CLK=1 D=1 RESET_B=1 | 66.75 |
| sg13g2_sdfbbp_1 | pre_q | 1 | CLK=0 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | 30.32 |
| sg13g2_sdfbbp_1 | pre_q | 0 | CLK=0 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 | 38.92 |
| sg13g2_sdfbbp_1 | DbbLatch2 | 1 | CLK=0 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 | 12.16 |
| sg13g2_sdfbbp_1 | DbbLatch2 | 0 | CLK=0 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | 18.21 |
| sg13g2_sdfbbp_1 | DbbTG | 1 | CLK=1 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 | 10.99 |
| sg13g2_sdfbbp_1 | DbbTG | 0 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | 17.24 |
| sg13g2_sdfbbp_1 | DbLatchM | 1 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | 21.44 |
| sg13g2_sdfbbp_1 | DbLatchM | 0 | CLK=1 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 | 25.34 |
| sg13g2_dllrq_1 | qint | 1 | D=0 GATE_N=1 RESET_B=1 | 11.38 |
| sg13g2_dllrq_1 | qint | 0 | D=1 GATE_N=1 RESET_B=1 | 17.72 |
| sg13g2_dllrq_1 | qint_b | 1 | D=1 GATE_N=1 RESET_B=1 | 43.60 |
| sg13g2_dllrq_1 | qint_b | 0 | D=0 GATE_N=1 RESET_B=1 | 33.84 |
| sg13g2_slgcp_1 | net6 | 1 | CLK=1 GATE=0 SCE=1 | 10.89 |
| sg13g2_slgcp_1 | net6 | 0 | CLK=1 GATE=0 SCE=0 | 17.04 |
| sg13g2_slgcp_1 | int_GATE | 1 | CLK=1 GATE=0 SCE=0 | 47.41 |
| sg13g2_slgcp_1 | int_GATE | 0 | CLK=1 GATE=0 SCE=1 | 54.35 |

sg13g2_dfrbp_2 has the transistors of sg13g2_dfrbp_1 with wider output stages, and its rows lie 0.1 to 2.3 fC above the sg13g2_dfrbp_1 values in `reports/qcrit-tt.md`. net5, which drives the doubled Q_N inverter, gains the most. sg13g2_dllrq_1 is the latch of sg13g2_dlhrq_1 with the gate inverted, and its four rows agree with that cell's within 0.1 fC. As in the CI cells, the weak node of each loop is the one driven by the clocked stage: DbbTG of the master and DbbLatch2 of the slave in sg13g2_sdfbbp_1, and net6 of sg13g2_slgcp_1, whose lower states lie between 10.9 and 12.2 fC.

## Nets that upset the output and recover

The storage scan gave 14 upset rows for sg13g2_dfrbp_2, 96 for sg13g2_sdfbbp_1, 6 for sg13g2_dllrq_1 and 13 for sg13g2_slgcp_1. `reports/findings.md` lists the least Qcrit of each such net. The lowest is `resetbb` of sg13g2_sdfbbp_1 at 34.72 fC, the RESET_B buffer that the review named among the nets that upset Q and recover.

The scan of sg13g2_sdfbbp_1 applies all 4096 ordered pairs of its six inputs' vectors, in 64 decks of 64 pairs, and strikes every internal net in each of the 80 distinct states it finds.
