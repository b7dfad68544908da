* two-cell library in the kit's format, with a fill cell that holds no devices
.subckt cell_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends cell_inv

.subckt cell_nand2 Y A
+ B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends cell_nand2

.subckt cell_dff Q QN CLK D VDD VSS
XN0 Q D CLK VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
.ends cell_dff

.subckt cell_fill VDD VSS
.ends cell_fill
