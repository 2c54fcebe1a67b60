.subckt core BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL RBL RBLB VDD VSS
* ARRAY
xrow0_column0 BL0 BLB0 WL0 VDD VSS bitcell
xrow0_column1 BL1 BLB1 WL0 VDD VSS bitcell
xrow0_column2 BL2 BLB2 WL0 VDD VSS bitcell
xrow0_column3 BL3 BLB3 WL0 VDD VSS bitcell
xrow0_column4 BL4 BLB4 WL0 VDD VSS bitcell
xrow0_column5 BL5 BLB5 WL0 VDD VSS bitcell
xrow0_column6 BL6 BLB6 WL0 VDD VSS bitcell
xrow0_column7 BL7 BLB7 WL0 VDD VSS bitcell
xrow0_column8 BL8 BLB8 WL0 VDD VSS bitcell
xrow0_column9 BL9 BLB9 WL0 VDD VSS bitcell
xrow0_column10 BL10 BLB10 WL0 VDD VSS bitcell
xrow0_column11 BL11 BLB11 WL0 VDD VSS bitcell
xrow0_column12 BL12 BLB12 WL0 VDD VSS bitcell
xrow0_column13 BL13 BLB13 WL0 VDD VSS bitcell
xrow0_column14 BL14 BLB14 WL0 VDD VSS bitcell
xrow0_column15 BL15 BLB15 WL0 VDD VSS bitcell
xrow1_column0 BL0 BLB0 WL1 VDD VSS bitcell
xrow1_column1 BL1 BLB1 WL1 VDD VSS bitcell
xrow1_column2 BL2 BLB2 WL1 VDD VSS bitcell
xrow1_column3 BL3 BLB3 WL1 VDD VSS bitcell
xrow1_column4 BL4 BLB4 WL1 VDD VSS bitcell
xrow1_column5 BL5 BLB5 WL1 VDD VSS bitcell
xrow1_column6 BL6 BLB6 WL1 VDD VSS bitcell
xrow1_column7 BL7 BLB7 WL1 VDD VSS bitcell
xrow1_column8 BL8 BLB8 WL1 VDD VSS bitcell
xrow1_column9 BL9 BLB9 WL1 VDD VSS bitcell
xrow1_column10 BL10 BLB10 WL1 VDD VSS bitcell
xrow1_column11 BL11 BLB11 WL1 VDD VSS bitcell
xrow1_column12 BL12 BLB12 WL1 VDD VSS bitcell
xrow1_column13 BL13 BLB13 WL1 VDD VSS bitcell
xrow1_column14 BL14 BLB14 WL1 VDD VSS bitcell
xrow1_column15 BL15 BLB15 WL1 VDD VSS bitcell
xrow2_column0 BL0 BLB0 WL2 VDD VSS bitcell
xrow2_column1 BL1 BLB1 WL2 VDD VSS bitcell
xrow2_column2 BL2 BLB2 WL2 VDD VSS bitcell
xrow2_column3 BL3 BLB3 WL2 VDD VSS bitcell
xrow2_column4 BL4 BLB4 WL2 VDD VSS bitcell
xrow2_column5 BL5 BLB5 WL2 VDD VSS bitcell
xrow2_column6 BL6 BLB6 WL2 VDD VSS bitcell
xrow2_column7 BL7 BLB7 WL2 VDD VSS bitcell
xrow2_column8 BL8 BLB8 WL2 VDD VSS bitcell
xrow2_column9 BL9 BLB9 WL2 VDD VSS bitcell
xrow2_column10 BL10 BLB10 WL2 VDD VSS bitcell
xrow2_column11 BL11 BLB11 WL2 VDD VSS bitcell
xrow2_column12 BL12 BLB12 WL2 VDD VSS bitcell
xrow2_column13 BL13 BLB13 WL2 VDD VSS bitcell
xrow2_column14 BL14 BLB14 WL2 VDD VSS bitcell
xrow2_column15 BL15 BLB15 WL2 VDD VSS bitcell
xrow3_column0 BL0 BLB0 WL3 VDD VSS bitcell
xrow3_column1 BL1 BLB1 WL3 VDD VSS bitcell
xrow3_column2 BL2 BLB2 WL3 VDD VSS bitcell
xrow3_column3 BL3 BLB3 WL3 VDD VSS bitcell
xrow3_column4 BL4 BLB4 WL3 VDD VSS bitcell
xrow3_column5 BL5 BLB5 WL3 VDD VSS bitcell
xrow3_column6 BL6 BLB6 WL3 VDD VSS bitcell
xrow3_column7 BL7 BLB7 WL3 VDD VSS bitcell
xrow3_column8 BL8 BLB8 WL3 VDD VSS bitcell
xrow3_column9 BL9 BLB9 WL3 VDD VSS bitcell
xrow3_column10 BL10 BLB10 WL3 VDD VSS bitcell
xrow3_column11 BL11 BLB11 WL3 VDD VSS bitcell
xrow3_column12 BL12 BLB12 WL3 VDD VSS bitcell
xrow3_column13 BL13 BLB13 WL3 VDD VSS bitcell
xrow3_column14 BL14 BLB14 WL3 VDD VSS bitcell
xrow3_column15 BL15 BLB15 WL3 VDD VSS bitcell
xrow4_column0 BL0 BLB0 WL4 VDD VSS bitcell
xrow4_column1 BL1 BLB1 WL4 VDD VSS bitcell
xrow4_column2 BL2 BLB2 WL4 VDD VSS bitcell
xrow4_column3 BL3 BLB3 WL4 VDD VSS bitcell
xrow4_column4 BL4 BLB4 WL4 VDD VSS bitcell
xrow4_column5 BL5 BLB5 WL4 VDD VSS bitcell
xrow4_column6 BL6 BLB6 WL4 VDD VSS bitcell
xrow4_column7 BL7 BLB7 WL4 VDD VSS bitcell
xrow4_column8 BL8 BLB8 WL4 VDD VSS bitcell
xrow4_column9 BL9 BLB9 WL4 VDD VSS bitcell
xrow4_column10 BL10 BLB10 WL4 VDD VSS bitcell
xrow4_column11 BL11 BLB11 WL4 VDD VSS bitcell
xrow4_column12 BL12 BLB12 WL4 VDD VSS bitcell
xrow4_column13 BL13 BLB13 WL4 VDD VSS bitcell
xrow4_column14 BL14 BLB14 WL4 VDD VSS bitcell
xrow4_column15 BL15 BLB15 WL4 VDD VSS bitcell
xrow5_column0 BL0 BLB0 WL5 VDD VSS bitcell
xrow5_column1 BL1 BLB1 WL5 VDD VSS bitcell
xrow5_column2 BL2 BLB2 WL5 VDD VSS bitcell
xrow5_column3 BL3 BLB3 WL5 VDD VSS bitcell
xrow5_column4 BL4 BLB4 WL5 VDD VSS bitcell
xrow5_column5 BL5 BLB5 WL5 VDD VSS bitcell
xrow5_column6 BL6 BLB6 WL5 VDD VSS bitcell
xrow5_column7 BL7 BLB7 WL5 VDD VSS bitcell
xrow5_column8 BL8 BLB8 WL5 VDD VSS bitcell
xrow5_column9 BL9 BLB9 WL5 VDD VSS bitcell
xrow5_column10 BL10 BLB10 WL5 VDD VSS bitcell
xrow5_column11 BL11 BLB11 WL5 VDD VSS bitcell
xrow5_column12 BL12 BLB12 WL5 VDD VSS bitcell
xrow5_column13 BL13 BLB13 WL5 VDD VSS bitcell
xrow5_column14 BL14 BLB14 WL5 VDD VSS bitcell
xrow5_column15 BL15 BLB15 WL5 VDD VSS bitcell
xrow6_column0 BL0 BLB0 WL6 VDD VSS bitcell
xrow6_column1 BL1 BLB1 WL6 VDD VSS bitcell
xrow6_column2 BL2 BLB2 WL6 VDD VSS bitcell
xrow6_column3 BL3 BLB3 WL6 VDD VSS bitcell
xrow6_column4 BL4 BLB4 WL6 VDD VSS bitcell
xrow6_column5 BL5 BLB5 WL6 VDD VSS bitcell
xrow6_column6 BL6 BLB6 WL6 VDD VSS bitcell
xrow6_column7 BL7 BLB7 WL6 VDD VSS bitcell
xrow6_column8 BL8 BLB8 WL6 VDD VSS bitcell
xrow6_column9 BL9 BLB9 WL6 VDD VSS bitcell
xrow6_column10 BL10 BLB10 WL6 VDD VSS bitcell
xrow6_column11 BL11 BLB11 WL6 VDD VSS bitcell
xrow6_column12 BL12 BLB12 WL6 VDD VSS bitcell
xrow6_column13 BL13 BLB13 WL6 VDD VSS bitcell
xrow6_column14 BL14 BLB14 WL6 VDD VSS bitcell
xrow6_column15 BL15 BLB15 WL6 VDD VSS bitcell
xrow7_column0 BL0 BLB0 WL7 VDD VSS bitcell
xrow7_column1 BL1 BLB1 WL7 VDD VSS bitcell
xrow7_column2 BL2 BLB2 WL7 VDD VSS bitcell
xrow7_column3 BL3 BLB3 WL7 VDD VSS bitcell
xrow7_column4 BL4 BLB4 WL7 VDD VSS bitcell
xrow7_column5 BL5 BLB5 WL7 VDD VSS bitcell
xrow7_column6 BL6 BLB6 WL7 VDD VSS bitcell
xrow7_column7 BL7 BLB7 WL7 VDD VSS bitcell
xrow7_column8 BL8 BLB8 WL7 VDD VSS bitcell
xrow7_column9 BL9 BLB9 WL7 VDD VSS bitcell
xrow7_column10 BL10 BLB10 WL7 VDD VSS bitcell
xrow7_column11 BL11 BLB11 WL7 VDD VSS bitcell
xrow7_column12 BL12 BLB12 WL7 VDD VSS bitcell
xrow7_column13 BL13 BLB13 WL7 VDD VSS bitcell
xrow7_column14 BL14 BLB14 WL7 VDD VSS bitcell
xrow7_column15 BL15 BLB15 WL7 VDD VSS bitcell
xrow8_column0 BL0 BLB0 WL8 VDD VSS bitcell
xrow8_column1 BL1 BLB1 WL8 VDD VSS bitcell
xrow8_column2 BL2 BLB2 WL8 VDD VSS bitcell
xrow8_column3 BL3 BLB3 WL8 VDD VSS bitcell
xrow8_column4 BL4 BLB4 WL8 VDD VSS bitcell
xrow8_column5 BL5 BLB5 WL8 VDD VSS bitcell
xrow8_column6 BL6 BLB6 WL8 VDD VSS bitcell
xrow8_column7 BL7 BLB7 WL8 VDD VSS bitcell
xrow8_column8 BL8 BLB8 WL8 VDD VSS bitcell
xrow8_column9 BL9 BLB9 WL8 VDD VSS bitcell
xrow8_column10 BL10 BLB10 WL8 VDD VSS bitcell
xrow8_column11 BL11 BLB11 WL8 VDD VSS bitcell
xrow8_column12 BL12 BLB12 WL8 VDD VSS bitcell
xrow8_column13 BL13 BLB13 WL8 VDD VSS bitcell
xrow8_column14 BL14 BLB14 WL8 VDD VSS bitcell
xrow8_column15 BL15 BLB15 WL8 VDD VSS bitcell
xrow9_column0 BL0 BLB0 WL9 VDD VSS bitcell
xrow9_column1 BL1 BLB1 WL9 VDD VSS bitcell
xrow9_column2 BL2 BLB2 WL9 VDD VSS bitcell
xrow9_column3 BL3 BLB3 WL9 VDD VSS bitcell
xrow9_column4 BL4 BLB4 WL9 VDD VSS bitcell
xrow9_column5 BL5 BLB5 WL9 VDD VSS bitcell
xrow9_column6 BL6 BLB6 WL9 VDD VSS bitcell
xrow9_column7 BL7 BLB7 WL9 VDD VSS bitcell
xrow9_column8 BL8 BLB8 WL9 VDD VSS bitcell
xrow9_column9 BL9 BLB9 WL9 VDD VSS bitcell
xrow9_column10 BL10 BLB10 WL9 VDD VSS bitcell
xrow9_column11 BL11 BLB11 WL9 VDD VSS bitcell
xrow9_column12 BL12 BLB12 WL9 VDD VSS bitcell
xrow9_column13 BL13 BLB13 WL9 VDD VSS bitcell
xrow9_column14 BL14 BLB14 WL9 VDD VSS bitcell
xrow9_column15 BL15 BLB15 WL9 VDD VSS bitcell
xrow10_column0 BL0 BLB0 WL10 VDD VSS bitcell
xrow10_column1 BL1 BLB1 WL10 VDD VSS bitcell
xrow10_column2 BL2 BLB2 WL10 VDD VSS bitcell
xrow10_column3 BL3 BLB3 WL10 VDD VSS bitcell
xrow10_column4 BL4 BLB4 WL10 VDD VSS bitcell
xrow10_column5 BL5 BLB5 WL10 VDD VSS bitcell
xrow10_column6 BL6 BLB6 WL10 VDD VSS bitcell
xrow10_column7 BL7 BLB7 WL10 VDD VSS bitcell
xrow10_column8 BL8 BLB8 WL10 VDD VSS bitcell
xrow10_column9 BL9 BLB9 WL10 VDD VSS bitcell
xrow10_column10 BL10 BLB10 WL10 VDD VSS bitcell
xrow10_column11 BL11 BLB11 WL10 VDD VSS bitcell
xrow10_column12 BL12 BLB12 WL10 VDD VSS bitcell
xrow10_column13 BL13 BLB13 WL10 VDD VSS bitcell
xrow10_column14 BL14 BLB14 WL10 VDD VSS bitcell
xrow10_column15 BL15 BLB15 WL10 VDD VSS bitcell
xrow11_column0 BL0 BLB0 WL11 VDD VSS bitcell
xrow11_column1 BL1 BLB1 WL11 VDD VSS bitcell
xrow11_column2 BL2 BLB2 WL11 VDD VSS bitcell
xrow11_column3 BL3 BLB3 WL11 VDD VSS bitcell
xrow11_column4 BL4 BLB4 WL11 VDD VSS bitcell
xrow11_column5 BL5 BLB5 WL11 VDD VSS bitcell
xrow11_column6 BL6 BLB6 WL11 VDD VSS bitcell
xrow11_column7 BL7 BLB7 WL11 VDD VSS bitcell
xrow11_column8 BL8 BLB8 WL11 VDD VSS bitcell
xrow11_column9 BL9 BLB9 WL11 VDD VSS bitcell
xrow11_column10 BL10 BLB10 WL11 VDD VSS bitcell
xrow11_column11 BL11 BLB11 WL11 VDD VSS bitcell
xrow11_column12 BL12 BLB12 WL11 VDD VSS bitcell
xrow11_column13 BL13 BLB13 WL11 VDD VSS bitcell
xrow11_column14 BL14 BLB14 WL11 VDD VSS bitcell
xrow11_column15 BL15 BLB15 WL11 VDD VSS bitcell
xrow12_column0 BL0 BLB0 WL12 VDD VSS bitcell
xrow12_column1 BL1 BLB1 WL12 VDD VSS bitcell
xrow12_column2 BL2 BLB2 WL12 VDD VSS bitcell
xrow12_column3 BL3 BLB3 WL12 VDD VSS bitcell
xrow12_column4 BL4 BLB4 WL12 VDD VSS bitcell
xrow12_column5 BL5 BLB5 WL12 VDD VSS bitcell
xrow12_column6 BL6 BLB6 WL12 VDD VSS bitcell
xrow12_column7 BL7 BLB7 WL12 VDD VSS bitcell
xrow12_column8 BL8 BLB8 WL12 VDD VSS bitcell
xrow12_column9 BL9 BLB9 WL12 VDD VSS bitcell
xrow12_column10 BL10 BLB10 WL12 VDD VSS bitcell
xrow12_column11 BL11 BLB11 WL12 VDD VSS bitcell
xrow12_column12 BL12 BLB12 WL12 VDD VSS bitcell
xrow12_column13 BL13 BLB13 WL12 VDD VSS bitcell
xrow12_column14 BL14 BLB14 WL12 VDD VSS bitcell
xrow12_column15 BL15 BLB15 WL12 VDD VSS bitcell
xrow13_column0 BL0 BLB0 WL13 VDD VSS bitcell
xrow13_column1 BL1 BLB1 WL13 VDD VSS bitcell
xrow13_column2 BL2 BLB2 WL13 VDD VSS bitcell
xrow13_column3 BL3 BLB3 WL13 VDD VSS bitcell
xrow13_column4 BL4 BLB4 WL13 VDD VSS bitcell
xrow13_column5 BL5 BLB5 WL13 VDD VSS bitcell
xrow13_column6 BL6 BLB6 WL13 VDD VSS bitcell
xrow13_column7 BL7 BLB7 WL13 VDD VSS bitcell
xrow13_column8 BL8 BLB8 WL13 VDD VSS bitcell
xrow13_column9 BL9 BLB9 WL13 VDD VSS bitcell
xrow13_column10 BL10 BLB10 WL13 VDD VSS bitcell
xrow13_column11 BL11 BLB11 WL13 VDD VSS bitcell
xrow13_column12 BL12 BLB12 WL13 VDD VSS bitcell
xrow13_column13 BL13 BLB13 WL13 VDD VSS bitcell
xrow13_column14 BL14 BLB14 WL13 VDD VSS bitcell
xrow13_column15 BL15 BLB15 WL13 VDD VSS bitcell
xrow14_column0 BL0 BLB0 WL14 VDD VSS bitcell
xrow14_column1 BL1 BLB1 WL14 VDD VSS bitcell
xrow14_column2 BL2 BLB2 WL14 VDD VSS bitcell
xrow14_column3 BL3 BLB3 WL14 VDD VSS bitcell
xrow14_column4 BL4 BLB4 WL14 VDD VSS bitcell
xrow14_column5 BL5 BLB5 WL14 VDD VSS bitcell
xrow14_column6 BL6 BLB6 WL14 VDD VSS bitcell
xrow14_column7 BL7 BLB7 WL14 VDD VSS bitcell
xrow14_column8 BL8 BLB8 WL14 VDD VSS bitcell
xrow14_column9 BL9 BLB9 WL14 VDD VSS bitcell
xrow14_column10 BL10 BLB10 WL14 VDD VSS bitcell
xrow14_column11 BL11 BLB11 WL14 VDD VSS bitcell
xrow14_column12 BL12 BLB12 WL14 VDD VSS bitcell
xrow14_column13 BL13 BLB13 WL14 VDD VSS bitcell
xrow14_column14 BL14 BLB14 WL14 VDD VSS bitcell
xrow14_column15 BL15 BLB15 WL14 VDD VSS bitcell
xrow15_column0 BL0 BLB0 WL15 VDD VSS bitcell
xrow15_column1 BL1 BLB1 WL15 VDD VSS bitcell
xrow15_column2 BL2 BLB2 WL15 VDD VSS bitcell
xrow15_column3 BL3 BLB3 WL15 VDD VSS bitcell
xrow15_column4 BL4 BLB4 WL15 VDD VSS bitcell
xrow15_column5 BL5 BLB5 WL15 VDD VSS bitcell
xrow15_column6 BL6 BLB6 WL15 VDD VSS bitcell
xrow15_column7 BL7 BLB7 WL15 VDD VSS bitcell
xrow15_column8 BL8 BLB8 WL15 VDD VSS bitcell
xrow15_column9 BL9 BLB9 WL15 VDD VSS bitcell
xrow15_column10 BL10 BLB10 WL15 VDD VSS bitcell
xrow15_column11 BL11 BLB11 WL15 VDD VSS bitcell
xrow15_column12 BL12 BLB12 WL15 VDD VSS bitcell
xrow15_column13 BL13 BLB13 WL15 VDD VSS bitcell
xrow15_column14 BL14 BLB14 WL15 VDD VSS bitcell
xrow15_column15 BL15 BLB15 WL15 VDD VSS bitcell
* DUMMY ROW
* The dummy cells sit under the bitlines, but their access devices end on diffusions of their own, so DWL
* falling on every access loads the row without pulling on a bitline. Tied to VDD they had fought the node
* holding 0 for as long as DWL was low.
xdummy_column0 DUMMY_BL0 DUMMY_BLB0 DWL VDD VSS bitcell
xdummy_column1 DUMMY_BL1 DUMMY_BLB1 DWL VDD VSS bitcell
xdummy_column2 DUMMY_BL2 DUMMY_BLB2 DWL VDD VSS bitcell
xdummy_column3 DUMMY_BL3 DUMMY_BLB3 DWL VDD VSS bitcell
xdummy_column4 DUMMY_BL4 DUMMY_BLB4 DWL VDD VSS bitcell
xdummy_column5 DUMMY_BL5 DUMMY_BLB5 DWL VDD VSS bitcell
xdummy_column6 DUMMY_BL6 DUMMY_BLB6 DWL VDD VSS bitcell
xdummy_column7 DUMMY_BL7 DUMMY_BLB7 DWL VDD VSS bitcell
xdummy_column8 DUMMY_BL8 DUMMY_BLB8 DWL VDD VSS bitcell
xdummy_column9 DUMMY_BL9 DUMMY_BLB9 DWL VDD VSS bitcell
xdummy_column10 DUMMY_BL10 DUMMY_BLB10 DWL VDD VSS bitcell
xdummy_column11 DUMMY_BL11 DUMMY_BLB11 DWL VDD VSS bitcell
xdummy_column12 DUMMY_BL12 DUMMY_BLB12 DWL VDD VSS bitcell
xdummy_column13 DUMMY_BL13 DUMMY_BLB13 DWL VDD VSS bitcell
xdummy_column14 DUMMY_BL14 DUMMY_BLB14 DWL VDD VSS bitcell
xdummy_column15 DUMMY_BL15 DUMMY_BLB15 DWL VDD VSS bitcell
* REPLICA COLUMN
* Four replica cells read on DWL, the dummy row's and rows 13 to 15 on a strap of their own. The others
* keep their wordline at VDD.
xreplica_row0 RBL RBLB VDD VDD VSS replica_cell
xreplica_row1 RBL RBLB VDD VDD VSS replica_cell
xreplica_row2 RBL RBLB VDD VDD VSS replica_cell
xreplica_row3 RBL RBLB VDD VDD VSS replica_cell
xreplica_row4 RBL RBLB VDD VDD VSS replica_cell
xreplica_row5 RBL RBLB VDD VDD VSS replica_cell
xreplica_row6 RBL RBLB VDD VDD VSS replica_cell
xreplica_row7 RBL RBLB VDD VDD VSS replica_cell
xreplica_row8 RBL RBLB VDD VDD VSS replica_cell
xreplica_row9 RBL RBLB VDD VDD VSS replica_cell
xreplica_row10 RBL RBLB VDD VDD VSS replica_cell
xreplica_row11 RBL RBLB VDD VDD VSS replica_cell
xreplica_row12 RBL RBLB VDD VDD VSS replica_cell
xreplica_row13 RBL RBLB DWL VDD VSS replica_cell
xreplica_row14 RBL RBLB DWL VDD VSS replica_cell
xreplica_row15 RBL RBLB DWL VDD VSS replica_cell
xreplica_dummy RBL RBLB DWL VDD VSS replica_cell
.ends
