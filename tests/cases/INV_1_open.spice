* INV_1_open.spice  INV_1 with both drains off the output, so Y never moves
.subckt INV_1 A Y VDD VSS
X0 Yopen A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Yopen A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 Y VSS 1f
.ends INV_1
