* cell without its closing card
.subckt inv Y A VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n
