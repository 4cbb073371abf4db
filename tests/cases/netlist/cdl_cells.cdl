* Inverter and latch in the kit's CDL form

.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

************************************************************************
* Latch with its port list continued and its directions on two lines
************************************************************************

.SUBCKT latch Q D EN
+ VDD VSS
*.PININFO D:I EN:I
*.PININFO Q:O VDD:B VSS:B
MN0 ENb EN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 ENb EN VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN1 Qb D net1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2 net1 EN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 Qb D net2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP2 net2 ENb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN3 Q Qb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 Q Qb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN4 Qb Q net3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 net3 ENb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 Qb Q net4 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP5 net4 EN VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
.ENDS latch
