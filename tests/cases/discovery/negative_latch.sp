* A latch transparent while GATE_N is low, clocked through two buffer stages.
.subckt negative_latch Q D GATE_N VDD VSS
XN0 gnb GATE_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 gnb GATE_N VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN1 gnbb gnb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 gnbb gnb VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN2 net1 D VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN3 latch_b gnb net1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP2 net2 D VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP3 latch_b gnbb net2 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN4 latch latch_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP4 latch latch_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN5 net3 latch VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN6 latch_b gnbb net3 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP5 net4 latch VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP6 latch_b gnb net4 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN7 Q latch_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP7 Q latch_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
