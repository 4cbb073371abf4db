.subckt clamp A VDD VSS
XN1 A VSS VSS VSS sg13_lv_nmos w=1u l=130n
XD1 A VDD VSS VSS dpantenna w=1u l=1u
.ends
