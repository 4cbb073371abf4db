* A rising-edge flip-flop behind a scan mux that takes SCD while SCE is high.
.subckt scan_flop Q D SCD SCE CLK VDD VSS
XN0 SCE_B SCE VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP0 SCE_B SCE VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XN1 mux_b D net1 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN2 net1 SCE_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN3 mux_b SCD net2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN4 net2 SCE VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP1 mux_b D net3 VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XP2 net3 SCE VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XP3 mux_b SCD net4 VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XP4 net4 SCE_B VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XN5 CLK_B CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP5 CLK_B CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN6 mux_b CLK_B master_b VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP6 mux_b CLK master_b VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XN7 master master_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP7 master master_b VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN8 net5 master VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN9 master_b CLK net5 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP8 net6 master VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP9 master_b CLK_B net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN10 master CLK slave VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP10 master CLK_B slave VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN11 slave_b slave VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP11 slave_b slave VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN12 net7 slave_b VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN13 slave CLK_B net7 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP12 net8 slave_b VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP13 slave CLK net8 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN14 Q slave_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP14 Q slave_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
