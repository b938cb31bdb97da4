* Two cells in the form of the kit's netlist: device lines that end in m=1,
* one with a continuation line, and a comment inside a cell.
.subckt cell_a Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.

.subckt cell_b Y A B VDD VSS
* pull-down
XN0 net1 A VSS VSS sg13_lv_nmos
+ w=740.00n l=130.00n ng=1 m=1
XN1 Y B net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
