* Two cross-coupled pairs, each buffered through an inverter into one NAND2, so Z has two storage sources at the same depth.
.subckt two_loops_one_nand Z VDD VSS
XN0 a a_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 a a_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 a_b a VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 a_b a VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN2 b b_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP2 b b_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN3 b_b b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP3 b_b b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN4 a_out a VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP4 a_out a VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN5 b_out b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP5 b_out b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN6 Z a_out net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN7 net1 b_out VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP6 Z a_out VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP7 Z b_out VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
