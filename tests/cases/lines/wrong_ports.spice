* a driver whose enable is named EN
.subckt garbuf_1 A EN Z VDD VSS
R1 A Z 1k
.ends
