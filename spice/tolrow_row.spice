* tolrow_row: one word of 16 bitcells and the foot controller of the row

.subckt tolrow_row WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL RWL SEL SBY VLW VDD VSS

xfoot SEL SBY VLW VL1 VL2 VDD VSS tolrow_foot

xbit0 WBL0 WWL RBL0 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit1 WBL1 WWL RBL1 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit2 WBL2 WWL RBL2 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit3 WBL3 WWL RBL3 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit4 WBL4 WWL RBL4 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit5 WBL5 WWL RBL5 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit6 WBL6 WWL RBL6 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit7 WBL7 WWL RBL7 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit8 WBL8 WWL RBL8 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit9 WBL9 WWL RBL9 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit10 WBL10 WWL RBL10 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit11 WBL11 WWL RBL11 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit12 WBL12 WWL RBL12 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit13 WBL13 WWL RBL13 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit14 WBL14 WWL RBL14 RWL VL1 VL2 VDD VSS tolrow_bitcell
xbit15 WBL15 WWL RBL15 RWL VL1 VL2 VDD VSS tolrow_bitcell

.ends tolrow_row
