* TAP.cdl  written by muster.views.cdl from the cell topology
.SUBCKT TAP VDD VSS
.ENDS TAP
