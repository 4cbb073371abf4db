* One cross-coupled pair with a NAND2 of q and of qb through an inverter, so Z sees q at depth 1 and qb at depth 2.
.subckt nearest_storage_node Z VDD VSS
XN0 q qb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 q qb VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 qb q VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 qb q VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN2 x qb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP2 x qb VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN3 Z q net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN4 net1 x VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP3 Z q VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP4 Z x VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
