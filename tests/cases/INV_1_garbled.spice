* INV_1_garbled.spice  an INV_1 netlist cut off before its end
.subckt INV_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD
