* element outside any cell
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n
.subckt inv Y A VDD VSS
.ends
