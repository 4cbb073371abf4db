* Inverter and buffer with continued lines

.SUBCKT inv Y A
+ VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos
+ w=1u
* comment between a line and its continuation
+ l=130n m=1
MP1 Y A VDD
+ VDD sg13_lv_pmos w=2u l=130n
.ENDS inv

.subckt buf X A VDD VSS
XN1 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
