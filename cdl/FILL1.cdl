* FILL1.cdl  written by muster.views.cdl from the cell topology
.SUBCKT FILL1 VDD VSS
.ENDS FILL1
