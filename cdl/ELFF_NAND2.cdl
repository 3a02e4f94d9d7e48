* ELFF_NAND2.cdl  written by muster.views.cdl from the cell topology
.SUBCKT ELFF_NAND2 A B CLK RN QN VDD VSS
MPM0 X1 CLK VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1
MNA X1 A N1 VSS sg13_lv_nmos w=770.00n l=130.00n ng=1
MNB N1 B FOOT VSS sg13_lv_nmos w=770.00n l=130.00n ng=1
MNM1 FOOT CLK S1 VSS sg13_lv_nmos w=770.00n l=130.00n ng=1
MNM2 S1 CLKB VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1
MNC0 CLKI CLK VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPC0 CLKI CLK VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNC1A CLKN CLKI C1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNC1B C1 RN VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPC1A CLKN CLKI VDD VDD sg13_lv_pmos w=300.00n l=450.00n ng=1
MPC1B CLKN RN VDD VDD sg13_lv_pmos w=300.00n l=450.00n ng=1
MNC2 CLKB CLKN VSS VSS sg13_lv_nmos w=300.00n l=580.00n ng=1
MPC2 CLKB CLKN VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNC3 CLKD CLKB VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPC3 CLKD CLKB VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1
MNK1 X1B X1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPK1 X1B X1 VDD VDD sg13_lv_pmos w=1000.00n l=130.00n ng=1
MNK2A X1 X1B K2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNK2B K2 RN VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPK2A X1 X1B VDD VDD sg13_lv_pmos w=300.00n l=350.00n ng=1
MPK2B X1 RN VDD VDD sg13_lv_pmos w=300.00n l=350.00n ng=1
MPM1 X2 X1 VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNM3 X2 CLK X3 VSS sg13_lv_nmos w=400.00n l=130.00n ng=1
MNM5 X3 CLKD X4 VSS sg13_lv_nmos w=400.00n l=130.00n ng=1
MNM6 X4 X1 VSS VSS sg13_lv_nmos w=400.00n l=130.00n ng=1
MPM2 QB X2 VDD VDD sg13_lv_pmos w=700.00n l=130.00n ng=1
MNM4 QB X1B VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNK3 QK QB VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MPK3 QK QB VDD VDD sg13_lv_pmos w=800.00n l=130.00n ng=1
MNK4A QB QK K4 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNK4B K4 RN VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPK4A QB QK VDD VDD sg13_lv_pmos w=300.00n l=350.00n ng=1
MPK4B QB RN VDD VDD sg13_lv_pmos w=300.00n l=350.00n ng=1
MNO QN QK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MPO QN QK VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1
.ENDS ELFF_NAND2
