* p-channel bulks on two nets, so the rails can't be told apart.
.subckt mixed_bulk Y A VDD VSS VDDX
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y A VDD VDDX sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
