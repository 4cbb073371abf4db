* A clock gate whose latch takes GATE or SCE while CLK is low, so GCLK pulses only in enabled cycles.
.subckt clock_gate GCLK CLK GATE SCE VDD VSS
XN0 enable_b GATE VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN1 enable_b SCE VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP0 net1 SCE VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP1 enable_b GATE net1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN2 CLK_B CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP2 CLK_B CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN3 net2 enable_b VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN4 latch CLK_B net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP3 net3 enable_b VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP4 latch CLK net3 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN5 latch_b latch VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP5 latch_b latch VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN6 net4 latch_b VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN7 latch CLK net4 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP6 net5 latch_b VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP7 latch CLK_B net5 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN8 gclk_b CLK net6 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN9 net6 latch VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP8 gclk_b CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP9 gclk_b latch VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN10 GCLK gclk_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP10 GCLK gclk_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
