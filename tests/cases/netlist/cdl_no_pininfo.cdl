* Second cell without a direction line
.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT buf X A VDD VSS
MN0 An A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP0 An A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 X An VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 X An VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
