* A latch transparent while G is high, whose loop closes through a clocked inverter.
.subckt clocked_inverter_latch Q D G VDD VSS
XN0 G_B G VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 G_B G VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 net1 D VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN2 latch_b G net1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP1 net2 D VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP2 latch_b G_B net2 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN3 latch latch_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP3 latch latch_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN4 net3 latch VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN5 latch_b G_B net3 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP4 net4 latch VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP5 latch_b G net4 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN6 Q latch_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP6 Q latch_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
