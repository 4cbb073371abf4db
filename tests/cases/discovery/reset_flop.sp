* A rising-edge flip-flop whose active-low reset clears both the master and the slave.
.subckt reset_flop Q D CLK RESET_B VDD VSS
XN0 CLK_B CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 CLK_B CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 reset RESET_B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP1 reset RESET_B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN2 D_B D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP2 D_B D VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XN3 D_B CLK_B master_b VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP3 D_B CLK master_b VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XN4 master master_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN5 master reset VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP4 net1 reset VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP5 master master_b net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN6 net2 master VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN7 master_b CLK net2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP6 net3 master VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP7 master_b CLK_B net3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN8 master CLK slave VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP8 master CLK_B slave VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN9 slave_b slave net4 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN10 net4 RESET_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP9 slave_b slave VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP10 slave_b RESET_B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN11 net5 slave_b VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN12 slave CLK_B net5 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP11 net6 slave_b VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP12 slave CLK net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN13 Q slave_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP13 Q slave_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
