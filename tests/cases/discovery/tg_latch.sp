* A latch transparent while G is high, whose loop closes through a transmission gate.
.subckt tg_latch Q D G VDD VSS
XN0 G_B G VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 G_B G VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 Db D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 Db D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN2 Db G latch_b VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP2 Db G_B latch_b VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN3 latch latch_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP3 latch latch_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN4 feedback latch VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP4 feedback latch VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN5 feedback G_B latch_b VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP5 feedback G latch_b VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN6 Q latch_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP6 Q latch_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
