.subckt sonboost CLK RST_N RD WR ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 DIN BOOST0 BOOST1 DOUT VDD VDDL VSS

* SEQUENCER ON VDDL
xsequencer CLK RST_N RD WR DONE PRE WLE SAE WE FIRE OPEN VDDL VSS sequencer

* DOWN INVERTERS
* A VDDL level on a VDD gate holds its PMOS off and stays within the thin oxide's rating.
xdown_pre PRE PRE_N VDD VSS down_driver
xdown_wle WLE WLE_N VDD VSS down_driver
xdown_sae SAE SAE_N VDD VSS down_driver
xdown_we WE WE_N VDD VSS down_driver
xdown_fire FIRE FIRE_N VDD VSS down_driver
xdown_open OPEN OPEN_N VDD VSS down_driver
xopen OPEN_N OPEN_V VDD VSS driver

* INPUT LATCHES
xrow0 ROW0 OPEN_V OPEN_N A0 A0B VDD VSS input_latch
xrow1 ROW1 OPEN_V OPEN_N A1 A1B VDD VSS input_latch
xrow2 ROW2 OPEN_V OPEN_N A2 A2B VDD VSS input_latch
xrow3 ROW3 OPEN_V OPEN_N A3 A3B VDD VSS input_latch
xcol0 COL0 OPEN_V OPEN_N C0 C0B VDD VSS input_latch
xcol1 COL1 OPEN_V OPEN_N C1 C1B VDD VSS input_latch
xcol2 COL2 OPEN_V OPEN_N C2 C2B VDD VSS input_latch
xcol3 COL3 OPEN_V OPEN_N C3 C3B VDD VSS input_latch
xdin DIN OPEN_V OPEN_N D DB VDD VSS input_latch
xcode0 BOOST0 OPEN_V OPEN_N B0 B0B VDD VSS input_latch
xcode1 BOOST1 OPEN_V OPEN_N B1 B1B VDD VSS input_latch

* WORDLINES AND BOOST
xdecoder A0 A0B A1 A1B A2 A2B A3 A3B WLE_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VBOOST VDD VSS row_decoder
xvboost_wires VBOOST VSS vboost_wires
xbooster DWL FIRE_N B0 B1 VBOOST VDD VSS booster

* CORE
* The drawn array with its dummy row and replica column, extracted where signoff has its layout.
xcore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL RBL RBLB VDD VSS core

* REPLICA TIMING
xreplica DWL PRE_N RBL RBLB DONE_V DONE_VN VDD VSS replica_column
* A read's DONE waits a delay on VDD after the replica, so that a read cell weaker than the four replica cells
* still gives 100 mV at SAE at ss_cold under mismatch. A write's DONE waits on the write hold, which is longer.
xdone_delay DONE_V DONE_VN DONE_LATE DONE_LATE_N VDD VSS done_delay
xdone_shift DONE_LATE DONE_LATE_N DONE_SHIFTED VDDL VSS level_up
* A write's DONE waits for a delay from the replica's own DONE, so the cell flips under the boost's floor at fs_hot.
xwrite_hold DONE_VN WE DONE_SHIFTED DONE VDD VDDL VSS write_hold

* COLUMNS AND OUTPUT
* A buffer of its own keeps the sense footer's gate and line off FIRE, which also starts WLE.
xsense_on SENSE_ON FIRE VDDL VSS sg13g2_buf_1
xcolumns BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 PRE_N WE WE_N SENSE_ON SAE_N C0 C0B C1 C1B C2 C2B C3 C3B D DB DOUT_V DOUT_VN VDD VSS column_periphery
xcolumns_wires PRE_N WE WE_N SAE_N C0 C0B D DB VSS column_periphery_wires
xdout_shift DOUT_V DOUT_VN DOUT_L VDDL VSS level_up
xdout_driver DOUT DOUT_L VDDL VSS sg13g2_buf_2
.ends
