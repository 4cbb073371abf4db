* A 2:1 mux, B while S is high and A otherwise, in front of a latch transparent while G is high.
.subckt mux_latch Q A B S G VDD VSS
XN0 S_B S VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP0 S_B S VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN1 Db A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 net1 S_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN3 Db B net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN4 net2 S VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 Db A net3 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP2 net3 S VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP3 Db B net4 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP4 net4 S_B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN5 G_B G VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP5 G_B G VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN6 net5 Db VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN7 latch G net5 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP6 net6 Db VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP7 latch G_B net6 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN8 latch_b latch VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP8 latch_b latch VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN9 net7 latch_b VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN10 latch G_B net7 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP9 net8 latch_b VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP10 latch G net8 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN11 Q latch_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP11 Q latch_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
