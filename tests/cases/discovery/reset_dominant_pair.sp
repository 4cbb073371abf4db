* A latch transparent while G is high, with active-low set and reset, reset winning when both are low.
.subckt reset_dominant_pair Q QN D G SET_B RESET_B VDD VSS
XN0 G_B G VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 G_B G VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 reset RESET_B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP1 reset RESET_B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN2 net1 D VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN3 latch_b G net1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP2 net2 D VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP3 latch_b G_B net2 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN4 latch reset VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN5 latch SET_B net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN6 net3 latch_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP4 net4 reset VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP5 latch SET_B net4 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP6 latch latch_b net4 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN7 net5 latch VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN8 latch_b G_B net5 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP7 net6 latch VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP8 latch_b G net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN9 latch_n latch VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP9 latch_n latch VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN10 Q latch_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP10 Q latch_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN11 QN latch VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP11 QN latch VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
