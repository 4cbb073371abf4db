# Load claim study

## Design

A Qcrit bisection under a running clock repeats the whole history before every strike. It could restart each step from the node voltages saved 100 ps before the strike instead, and "Steady-state characterization of partially depleted SOI CMOS Gates" (section IV) claims that a steady state taken at one small load serves the whole load range. We test that claim on the Q load axis of the delay template in the shipped tt library. At each load, Qcrit is bisected once after the full dss-50 history and once from the state saved at 1 fF and restarted at that load. Both runs also measure clock-to-Q at the next launching edge, without a strike.

The sample holds one storage node per loop of each cell, in both stored states, at 1, 39 and 300 fF, with mos_tt at 27 C and 1.2 V. That gives 54 rows over 6 cells. A cell may reuse the saved state when every Qcrit from it lies within the replay bound of 0.2 fC of the full history and every clock-to-Q delay within 2 % of it. A value exactly at a bound holds.

## Results

| Cell | Verdict | Worst Qcrit difference | Row | Worst delay error | Row |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | holds | +0.000 fC | net2 storing 1 at 1 fF | -0.22 % | net2 storing 1 at 300 fF |
| sg13g2_dfrbp_2 | holds | +0.000 fC | net2 storing 1 at 1 fF | -0.06 % | net2 storing 1 at 300 fF |
| sg13g2_sdfbbp_1 | holds | +0.000 fC | pre_q storing 1 at 1 fF | -0.14 % | DbbTG storing 0 at 300 fF |
| sg13g2_dlhrq_1 | holds | +0.000 fC | qint_b storing 1 at 1 fF | +0.13 % | qint_b storing 1 at 300 fF |
| sg13g2_dllrq_1 | holds | -0.098 fC | qint storing 0 at 39 fF | -0.16 % | qint storing 0 at 300 fF |
| sg13g2_slgcp_1 | holds | +0.000 fC | net6 storing 1 at 1 fF | -0.07 % | net6 storing 0 at 300 fF |

The Qcrit difference is the value from the saved state less the value from the full history. Both bisections close to the same step, so two runs of one threshold can end a step apart when it lies near the edge of a bracket. The delay error is the same difference of clock-to-Q delays, divided by the full-history delay. The histograms below count all rows, and `build/plots/loadclaim.png` draws the same two.

### Qcrit difference

```text
  -0.10 fC to -0.09 fC   #                                                      1
  -0.09 fC to -0.08 fC                                                          0
  -0.08 fC to -0.07 fC                                                          0
  -0.07 fC to -0.06 fC                                                          0
  -0.06 fC to -0.05 fC                                                          0
  -0.05 fC to -0.04 fC                                                          0
  -0.04 fC to -0.03 fC                                                          0
  -0.03 fC to -0.02 fC                                                          0
  -0.02 fC to -0.01 fC                                                          0
  -0.01 fC to  0.00 fC                                                          0
   0.00 fC to  0.01 fC   #####################################################  53
```

### Clock-to-Q error

```text
  -0.30 % to -0.20 %   #                               1
  -0.20 % to -0.10 %   ##                              2
  -0.10 % to  0.00 %   ##############################  30
   0.00 % to  0.10 %   ####################            20
   0.10 % to  0.20 %   #                               1
```

## Worst case

The largest Qcrit difference is -0.098 fC, for qint of sg13g2_dllrq_1 storing 0 at 39 fF, where the full history gives 17.627 fC and the saved state 17.529 fC. The largest clock-to-Q error is -0.22 %, for net2 of sg13g2_dfrbp_1 storing 1 at 300 fF, where the full history gives 1017.91 ps and the saved state 1015.72 ps.

## Cost

The study took 30.4 CPU-minutes. One DSS row took 7.8 CPU-seconds with the saved state, in two decks that run the history once and then bisect from its state, and 20.4 CPU-seconds in one deck that repeats the history before every step. The saved state thus gives 2.61 times as many rows per CPU-minute, measured outside the cache in the same run.

This report was made by make loadclaim at commit cad21c5.
