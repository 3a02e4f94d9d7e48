* INV_1.cdl  written by muster.views.cdl from the cell topology
.SUBCKT INV_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1
.ENDS INV_1
