* continuation before any line
+ Y A VDD VSS
.subckt inv Y A VDD VSS
.ends
