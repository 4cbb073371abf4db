* parameter card in a cell
.subckt inv Y A VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n
.param wp=1u
XP1 Y A VDD VDD sg13_lv_pmos w=wp l=130n
.ends
