# Findings against the shipped Liberty

This file is written by `nipcharge findings` (make findings at commit 2f85c9c). It sets the function, state group, pin attributes and timing arcs that discovery derives from the kit's SPICE netlist against the shipped library of each Liberty corner: tt (`sg13g2_stdcell_typ_1p20V_25C`), ss (`sg13g2_stdcell_slow_1p08V_125C`), ff (`sg13g2_stdcell_fast_1p32V_m40C`). Expressions are compared by their truth tables, so `(SCE*SCD)+(!SCE*D)` and `D*!SCE+SCD*SCE` agree. Arcs are matched by pin, related pin and timing type; a shipped arc without a timing type is combinational. Every disagreement is listed with both values, and neither side is changed to meet the other.

## Summary

| Cell | Kind | Arcs | Disagreements at tt | Disagreements at ss | Disagreements at ff |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | ff | 10 | 0 | 0 | 0 |
| sg13g2_dfrbp_2 | ff | 10 | 0 | 0 | 0 |
| sg13g2_sdfbbp_1 | ff | 19 | 10 | 10 | 10 |
| sg13g2_dlhrq_1 | latch | 10 | 1 | 1 | 1 |
| sg13g2_dllrq_1 | latch | 10 | 0 | 0 | 0 |
| sg13g2_slgcp_1 | clock_gate | 6 | 4 | 4 | 4 |

## sg13g2_dfrbp_1

Discovery gives a flip-flop with pins CLK clock, D data, RESET_B reset.
The function of Q is `IQ`, the function of Q_N is `IQN`, the clocked_on is `CLK`, the next_state is `D`, the clear is `!RESET_B`.

| Pin | Related pin | Timing type | Sense | When | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width |  |  | agrees | agrees | agrees |
| D | CLK | hold_rising |  |  | agrees | agrees | agrees |
| D | CLK | setup_rising |  |  | agrees | agrees | agrees |
| Q | CLK | rising_edge | non_unate |  | agrees | agrees | agrees |
| Q | RESET_B | clear | positive_unate |  | agrees | agrees | agrees |
| Q_N | CLK | rising_edge | non_unate |  | agrees | agrees | agrees |
| Q_N | RESET_B | preset | negative_unate |  | agrees | agrees | agrees |
| RESET_B | CLK | recovery_rising |  |  | agrees | agrees | agrees |
| RESET_B | CLK | removal_rising |  |  | agrees | agrees | agrees |
| RESET_B | RESET_B | min_pulse_width |  |  | agrees | agrees | agrees |

Discovery and the shipped libraries agree at every corner.

## sg13g2_dfrbp_2

Discovery gives a flip-flop with pins CLK clock, D data, RESET_B reset.
The function of Q is `IQ`, the function of Q_N is `IQN`, the clocked_on is `CLK`, the next_state is `D`, the clear is `!RESET_B`.

| Pin | Related pin | Timing type | Sense | When | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width |  |  | agrees | agrees | agrees |
| D | CLK | hold_rising |  |  | agrees | agrees | agrees |
| D | CLK | setup_rising |  |  | agrees | agrees | agrees |
| Q | CLK | rising_edge | non_unate |  | agrees | agrees | agrees |
| Q | RESET_B | clear | positive_unate |  | agrees | agrees | agrees |
| Q_N | CLK | rising_edge | non_unate |  | agrees | agrees | agrees |
| Q_N | RESET_B | preset | negative_unate |  | agrees | agrees | agrees |
| RESET_B | CLK | recovery_rising |  |  | agrees | agrees | agrees |
| RESET_B | CLK | removal_rising |  |  | agrees | agrees | agrees |
| RESET_B | RESET_B | min_pulse_width |  |  | agrees | agrees | agrees |

Discovery and the shipped libraries agree at every corner.

## sg13g2_sdfbbp_1

Discovery gives a flip-flop with pins CLK clock, D data, RESET_B reset, SCD scan data, SCE scan select, SET_B set.
The function of Q is `IQ`, the function of Q_N is `IQN`, the clocked_on is `CLK`, the next_state is `(D*!SCE)+(SCD*SCE)`, the clear is `!RESET_B`, the preset is `!SET_B`, the clear_preset_var1 is `H`, the clear_preset_var2 is `L`.

| Pin | Related pin | Timing type | Sense | When | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width |  |  | agrees | agrees | agrees |
| D | CLK | hold_rising |  | `!SCE` | differs | differs | differs |
| D | CLK | setup_rising |  | `!SCE` | differs | differs | differs |
| Q | CLK | rising_edge | non_unate |  | agrees | agrees | agrees |
| Q | RESET_B | clear | positive_unate |  | agrees | agrees | agrees |
| Q | SET_B | preset | negative_unate |  | agrees | agrees | agrees |
| Q_N | CLK | rising_edge | non_unate |  | agrees | agrees | agrees |
| Q_N | RESET_B | preset | negative_unate |  | agrees | agrees | agrees |
| Q_N | SET_B | clear | positive_unate |  | agrees | agrees | agrees |
| RESET_B | CLK | recovery_rising |  |  | agrees | agrees | agrees |
| RESET_B | CLK | removal_rising |  |  | agrees | agrees | agrees |
| RESET_B | RESET_B | min_pulse_width |  |  | agrees | agrees | agrees |
| SCD | CLK | hold_rising |  | `SCE` | differs | differs | differs |
| SCD | CLK | setup_rising |  | `SCE` | differs | differs | differs |
| SCE | CLK | hold_rising |  | `(D*!SCD)+(!D*SCD)` | differs | differs | differs |
| SCE | CLK | setup_rising |  | `(D*!SCD)+(!D*SCD)` | differs | differs | differs |
| SET_B | CLK | recovery_rising |  |  | agrees | agrees | agrees |
| SET_B | CLK | removal_rising |  |  | agrees | agrees | agrees |
| SET_B | SET_B | min_pulse_width |  |  | agrees | agrees | agrees |

| Item | Discovered | Shipped | Corners |
|---|---|---|---|
| arc D from CLK hold_rising | `hold_rising, when !SCE` | `hold_rising` | tt ss ff |
| arc D from CLK setup_rising | `setup_rising, when !SCE` | `setup_rising` | tt ss ff |
| arc Q from CLK rising_edge | `none` | `rising_edge, non_unate, when SCE` | tt ss ff |
| arc Q_N from CLK rising_edge | `none` | `rising_edge, non_unate, when SCE` | tt ss ff |
| arc SCD from CLK hold_rising | `hold_rising, when SCE` | `hold_rising` | tt ss ff |
| arc SCD from CLK setup_rising | `setup_rising, when SCE` | `setup_rising` | tt ss ff |
| arc SCE from CLK hold_rising | `hold_rising, when (D*!SCD)+(!D*SCD)` | `hold_rising` | tt ss ff |
| arc SCE from CLK setup_rising | `setup_rising, when (D*!SCD)+(!D*SCD)` | `setup_rising` | tt ss ff |
| arc SET_B from RESET_B non_seq_hold_rising | `none` | `non_seq_hold_rising` | tt ss ff |
| arc SET_B from RESET_B non_seq_setup_rising | `none` | `non_seq_setup_rising` | tt ss ff |

## sg13g2_dlhrq_1

Discovery gives a latch with pins D data, GATE clock, RESET_B reset.
The function of Q is `IQ`, the enable is `GATE`, the data_in is `D`, the clear is `!RESET_B`.

| Pin | Related pin | Timing type | Sense | When | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| D | GATE | hold_falling |  |  | agrees | agrees | agrees |
| D | GATE | setup_falling |  |  | agrees | agrees | agrees |
| GATE | GATE | min_pulse_width |  |  | agrees | agrees | agrees |
| Q | D | combinational | positive_unate |  | agrees | agrees | agrees |
| Q | GATE | rising_edge | non_unate |  | agrees | agrees | agrees |
| Q | RESET_B | clear | positive_unate |  | agrees | agrees | agrees |
| Q | RESET_B | preset | positive_unate |  | differs | differs | differs |
| RESET_B | GATE | recovery_falling |  |  | agrees | agrees | agrees |
| RESET_B | GATE | removal_falling |  |  | agrees | agrees | agrees |
| RESET_B | RESET_B | min_pulse_width |  |  | agrees | agrees | agrees |

| Item | Discovered | Shipped | Corners |
|---|---|---|---|
| arc Q from RESET_B preset | `preset, positive_unate` | `none` | tt ss ff |

## sg13g2_dllrq_1

Discovery gives a latch with pins D data, GATE_N clock, RESET_B reset.
The function of Q is `IQ`, the enable is `!GATE_N`, the data_in is `D`, the clear is `!RESET_B`.

| Pin | Related pin | Timing type | Sense | When | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| D | GATE_N | hold_rising |  |  | agrees | agrees | agrees |
| D | GATE_N | setup_rising |  |  | agrees | agrees | agrees |
| GATE_N | GATE_N | min_pulse_width |  |  | agrees | agrees | agrees |
| Q | D | combinational | positive_unate |  | agrees | agrees | agrees |
| Q | GATE_N | falling_edge | non_unate |  | agrees | agrees | agrees |
| Q | RESET_B | clear | positive_unate |  | agrees | agrees | agrees |
| Q | RESET_B | preset | positive_unate |  | agrees | agrees | agrees |
| RESET_B | GATE_N | recovery_rising |  |  | agrees | agrees | agrees |
| RESET_B | GATE_N | removal_rising |  |  | agrees | agrees | agrees |
| RESET_B | RESET_B | min_pulse_width |  |  | agrees | agrees | agrees |

Discovery and the shipped libraries agree at every corner.

## sg13g2_slgcp_1

Discovery gives a clock gate with pins CLK clock, GATE data, SCE data.
The state_function of GCLK is `CLK*int_GATE`, the clock_gating_integrated_cell is `latch_posedge_precontrol`, the statetable over CLK GATE SCE gives int_GATE rows `L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N`.

| Pin | Related pin | Timing type | Sense | When | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width |  |  | agrees | agrees | agrees |
| GATE | CLK | hold_rising |  | `!SCE` | differs | differs | differs |
| GATE | CLK | setup_rising |  | `!SCE` | differs | differs | differs |
| GCLK | CLK | combinational | positive_unate |  | agrees | agrees | agrees |
| SCE | CLK | hold_rising |  | `!GATE` | differs | differs | differs |
| SCE | CLK | setup_rising |  | `!GATE` | differs | differs | differs |

| Item | Discovered | Shipped | Corners |
|---|---|---|---|
| arc GATE from CLK hold_rising | `hold_rising, when !SCE` | `hold_rising` | tt ss ff |
| arc GATE from CLK setup_rising | `setup_rising, when !SCE` | `setup_rising` | tt ss ff |
| arc SCE from CLK hold_rising | `hold_rising, when !GATE` | `hold_rising` | tt ss ff |
| arc SCE from CLK setup_rising | `setup_rising, when !GATE` | `setup_rising` | tt ss ff |

## Pin directions against the CDL

The CDL netlist gives each port's direction on its `*.PININFO` line. Discovery derives them from the transistors alone, a port on a channel being an output and a port on gates only an input.

| Cell | Inputs | Outputs | Disagreements |
|---|---|---|---|
| sg13g2_dfrbp_1 | CLK D RESET_B | Q Q_N | none |
| sg13g2_dfrbp_2 | CLK D RESET_B | Q Q_N | none |
| sg13g2_sdfbbp_1 | CLK D RESET_B SCD SCE SET_B | Q Q_N | none |
| sg13g2_dlhrq_1 | D GATE RESET_B | Q | none |
| sg13g2_dllrq_1 | D GATE_N RESET_B | Q | none |
| sg13g2_slgcp_1 | CLK GATE SCE | GCLK | none |

## Nets that upset the output and recover

The storage scan strikes every internal net. A net that upsets the output but is driven back by its own gate is no storage node, but it is a soft-error target, so it has rows of kind upset in the Qcrit table. A net whose strike takes a clock gate's output across mid-rail for a moment has rows of kind glitch, since that spurious edge clocks every register behind the gate. Below is the least Qcrit of each such net and kind, from `build/qcrit/qcrit.csv` and `build/qcrit-all/qcrit.csv`.

| Cell | Net | Kind | Level | Pins | History | Corner | Least Qcrit (fC) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | clkneg | upset | 1 | CLK=0 D=0 RESET_B=1 | first | mos_tt 27 C 1.2 V | 42.04 |
| sg13g2_dfrbp_1 | clkpos | upset | 1 | CLK=1 D=0 RESET_B=1 | first | mos_ss 125 C 1.2 V | 42.33 |
| sg13g2_dfrbp_1 | Db | upset | 1 | CLK=1 D=0 RESET_B=1 | first | mos_tt 27 C 1.2 V | 46.24 |
| sg13g2_dfrbp_1 | net4 | upset | 1 | CLK=0 D=1 RESET_B=1 | first | mos_tt 27 C 1.2 V | 89.80 |
| sg13g2_dfrbp_1 | net11 | upset | 0 | CLK=0 D=0 RESET_B=1 | first | mos_tt 27 C 1.2 V | 164.79 |
| sg13g2_dfrbp_2 | clkneg | upset | 1 | CLK=0 D=0 RESET_B=1 | first | mos_tt 27 C 1.2 V | 42.63 |
| sg13g2_dfrbp_2 | Db | upset | 1 | CLK=1 D=0 RESET_B=1 | first | mos_tt 27 C 1.2 V | 46.73 |
| sg13g2_dfrbp_2 | clkpos | upset | 1 | CLK=1 D=0 RESET_B=1 | first | mos_tt 27 C 1.2 V | 48.58 |
| sg13g2_dfrbp_2 | net4 | upset | 1 | CLK=0 D=1 RESET_B=1 | first | mos_tt 27 C 1.2 V | 96.34 |
| sg13g2_dfrbp_2 | net11 | upset | 0 | CLK=0 D=0 RESET_B=1 | first | mos_tt 27 C 1.2 V | 260.30 |
| sg13g2_sdfbbp_1 | resetbb | upset | 0 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | first | mos_tt 27 C 1.2 V | 34.72 |
| sg13g2_sdfbbp_1 | CLKb | upset | 1 | CLK=0 D=0 RESET_B=1 SCD=1 SCE=1 SET_B=1 | first | mos_tt 27 C 1.2 V | 42.33 |
| sg13g2_sdfbbp_1 | Db | upset | 1 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | first | mos_tt 27 C 1.2 V | 45.26 |
| sg13g2_sdfbbp_1 | CLKbb | upset | 1 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=1 SET_B=1 | first | mos_tt 27 C 1.2 V | 46.05 |
| sg13g2_sdfbbp_1 | net7 | upset | 1 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | first | mos_tt 27 C 1.2 V | 52.78 |
| sg13g2_sdfbbp_1 | net12 | upset | 0 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | first | mos_tt 27 C 1.2 V | 55.42 |
| sg13g2_sdfbbp_1 | net8 | upset | 1 | CLK=0 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | first | mos_tt 27 C 1.2 V | 72.70 |
| sg13g2_sdfbbp_1 | net5 | upset | 1 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=1 SET_B=1 | first | mos_tt 27 C 1.2 V | 81.98 |
| sg13g2_sdfbbp_1 | net11 | upset | 0 | CLK=0 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | first | mos_tt 27 C 1.2 V | 86.57 |
| sg13g2_sdfbbp_1 | net4 | upset | 1 | CLK=1 D=1 RESET_B=1 SCD=0 SCE=1 SET_B=1 | first | mos_tt 27 C 1.2 V | 93.31 |
| sg13g2_sdfbbp_1 | net3 | upset | 1 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=1 SET_B=1 | first | mos_tt 27 C 1.2 V | 388.23 |
| sg13g2_sdfbbp_1 | net2 | upset | 1 | CLK=1 D=0 RESET_B=1 SCD=0 SCE=1 SET_B=1 | first | mos_tt 27 C 1.2 V | 473.10 |
| sg13g2_sdfbbp_1 | net1 | upset | 1 | CLK=0 D=0 RESET_B=1 SCD=0 SCE=0 SET_B=1 | first | mos_tt 27 C 1.2 V | 555.32 |
| sg13g2_dlhrq_1 | GATE_B | upset | 1 | D=0 GATE=0 RESET_B=1 | first | mos_ss 125 C 1.2 V | 26.81 |
| sg13g2_dlhrq_1 | GATE_BB | upset | 0 | D=0 GATE=0 RESET_B=1 | first | mos_ss 125 C 1.2 V | 36.67 |
| sg13g2_dlhrq_1 | net116 | upset | 0 | D=0 GATE=0 RESET_B=1 | first | mos_ss 125 C 1.2 V | 57.96 |
| sg13g2_dlhrq_1 | net60 | upset | 1 | D=1 GATE=0 RESET_B=1 | first | mos_tt 27 C 1.2 V | 398.19 |
| sg13g2_dllrq_1 | gnbb | upset | 1 | D=1 GATE_N=1 RESET_B=1 | first | mos_tt 27 C 1.2 V | 31.20 |
| sg13g2_dllrq_1 | gnb | upset | 0 | D=1 GATE_N=1 RESET_B=1 | first | mos_tt 27 C 1.2 V | 48.29 |
| sg13g2_dllrq_1 | net116 | upset | 0 | D=0 GATE_N=1 RESET_B=1 | first | mos_tt 27 C 1.2 V | 70.07 |
| sg13g2_dllrq_1 | net59 | upset | 1 | D=1 GATE_N=1 RESET_B=1 | first | mos_tt 27 C 1.2 V | 357.76 |
| sg13g2_slgcp_1 | CLKbb | upset | 1 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 33.25 |
| sg13g2_slgcp_1 | CLKb | upset | 0 | CLK=1 GATE=1 SCE=1 | first | mos_tt 27 C 1.2 V | 49.85 |
| sg13g2_slgcp_1 | net1 | upset | 1 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 53.37 |
| sg13g2_slgcp_1 | net3 | upset | 1 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 528.57 |
| sg13g2_slgcp_1 | net6 | glitch | 1 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 10.89 |
| sg13g2_slgcp_1 | net7 | glitch | 1 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 11.08 |
| sg13g2_slgcp_1 | net4 | glitch | 0 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 17.33 |
| sg13g2_slgcp_1 | net5 | glitch | 0 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 26.71 |
| sg13g2_slgcp_1 | net2 | glitch | 1 | CLK=0 GATE=0 SCE=1 | first | mos_tt 27 C 1.2 V | 32.47 |
| sg13g2_slgcp_1 | CLKbb | glitch | 1 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 33.25 |
| sg13g2_slgcp_1 | int_GATE | glitch | 1 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 46.24 |
| sg13g2_slgcp_1 | CLKb | glitch | 0 | CLK=1 GATE=1 SCE=1 | first | mos_tt 27 C 1.2 V | 49.85 |
| sg13g2_slgcp_1 | net1 | glitch | 1 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 53.37 |
| sg13g2_slgcp_1 | net3 | glitch | 1 | CLK=1 GATE=0 SCE=0 | first | mos_tt 27 C 1.2 V | 528.57 |

