* subcircuit card without a name

.subckt
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n
.ends
