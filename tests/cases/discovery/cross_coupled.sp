* Two cross-coupled inverters with no input, storing state with no clock.
.subckt cross_coupled Q QN VDD VSS
XN0 Q QN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Q QN VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 QN Q VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 QN Q VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
