* ROW OF SIXTEEN CELLS
.subckt array_row BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL VDD VSS
xc0 BL0 BLB0 WL VDD VSS bitcell
xc1 BL1 BLB1 WL VDD VSS bitcell
xc2 BL2 BLB2 WL VDD VSS bitcell
xc3 BL3 BLB3 WL VDD VSS bitcell
xc4 BL4 BLB4 WL VDD VSS bitcell
xc5 BL5 BLB5 WL VDD VSS bitcell
xc6 BL6 BLB6 WL VDD VSS bitcell
xc7 BL7 BLB7 WL VDD VSS bitcell
xc8 BL8 BLB8 WL VDD VSS bitcell
xc9 BL9 BLB9 WL VDD VSS bitcell
xc10 BL10 BLB10 WL VDD VSS bitcell
xc11 BL11 BLB11 WL VDD VSS bitcell
xc12 BL12 BLB12 WL VDD VSS bitcell
xc13 BL13 BLB13 WL VDD VSS bitcell
xc14 BL14 BLB14 WL VDD VSS bitcell
xc15 BL15 BLB15 WL VDD VSS bitcell
.ends
