* A clocked inverter: Y is the inverse of D while EN is high, and floats while EN is low.
.subckt clocked_inverter Y D EN VDD VSS
XN0 EN_B EN VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP0 EN_B EN VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XN1 net1 D VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN2 Y EN net1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP1 net2 D VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP2 Y EN_B net2 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
.ends
