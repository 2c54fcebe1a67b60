* ROW 0 AND A STAND-IN FOR THE REST OF THE CORE
* The cell-failure bench runs 430 mismatch samples, so it keeps one real row in place of the drawn core's sixteen.
.subckt cellfail_core BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL RBL RBLB VDD VSS
* ROW 0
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
* IDLE ROWS
* Each bitline carries one wide off access PMOS for the drains, junctions and leakage of the 15 idle cells of its
* column, with its far side at ground as a stored 0 would hold it, the worst case for a bitline held high.
* The idle wordlines keep the gate load of their 16 access pairs.
xidle0 BL0 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb0 BLB0 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle1 BL1 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb1 BLB1 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle2 BL2 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb2 BLB2 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle3 BL3 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb3 BLB3 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle4 BL4 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb4 BLB4 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle5 BL5 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb5 BLB5 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle6 BL6 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb6 BLB6 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle7 BL7 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb7 BLB7 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle8 BL8 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb8 BLB8 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle9 BL9 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb9 BLB9 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle10 BL10 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb10 BLB10 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle11 BL11 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb11 BLB11 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle12 BL12 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb12 BLB12 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle13 BL13 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb13 BLB13 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle14 BL14 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb14 BLB14 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidle15 BL15 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
xidleb15 BLB15 VDD VSS VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
cgate1 WL1 VSS 5f
cgate2 WL2 VSS 5f
cgate3 WL3 VSS 5f
cgate4 WL4 VSS 5f
cgate5 WL5 VSS 5f
cgate6 WL6 VSS 5f
cgate7 WL7 VSS 5f
cgate8 WL8 VSS 5f
cgate9 WL9 VSS 5f
cgate10 WL10 VSS 5f
cgate11 WL11 VSS 5f
cgate12 WL12 VSS 5f
cgate13 WL13 VSS 5f
cgate14 WL14 VSS 5f
cgate15 WL15 VSS 5f
* DUMMY ROW AND REPLICA COLUMN
xdummy DWL VDD VSS dummy_row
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
* WIRES
* Wiring loads as extracted from the drawn core.
cbl0 BL0 VSS 7.8f
cblb0 BLB0 VSS 7.8f
cbl1 BL1 VSS 7.8f
cblb1 BLB1 VSS 7.8f
cbl2 BL2 VSS 7.8f
cblb2 BLB2 VSS 7.8f
cbl3 BL3 VSS 7.8f
cblb3 BLB3 VSS 7.8f
cbl4 BL4 VSS 7.8f
cblb4 BLB4 VSS 7.8f
cbl5 BL5 VSS 7.8f
cblb5 BLB5 VSS 7.8f
cbl6 BL6 VSS 7.8f
cblb6 BLB6 VSS 7.8f
cbl7 BL7 VSS 7.8f
cblb7 BLB7 VSS 7.8f
cbl8 BL8 VSS 7.8f
cblb8 BLB8 VSS 7.8f
cbl9 BL9 VSS 7.8f
cblb9 BLB9 VSS 7.8f
cbl10 BL10 VSS 7.8f
cblb10 BLB10 VSS 7.8f
cbl11 BL11 VSS 7.8f
cblb11 BLB11 VSS 7.8f
cbl12 BL12 VSS 7.8f
cblb12 BLB12 VSS 7.8f
cbl13 BL13 VSS 7.8f
cblb13 BLB13 VSS 7.8f
cbl14 BL14 VSS 7.8f
cblb14 BLB14 VSS 7.8f
cbl15 BL15 VSS 7.8f
cblb15 BLB15 VSS 7.8f
cwl0 WL0 VSS 18.6f
cwl1 WL1 VSS 18.6f
cwl2 WL2 VSS 18.6f
cwl3 WL3 VSS 18.6f
cwl4 WL4 VSS 18.6f
cwl5 WL5 VSS 18.6f
cwl6 WL6 VSS 18.6f
cwl7 WL7 VSS 18.6f
cwl8 WL8 VSS 18.6f
cwl9 WL9 VSS 18.6f
cwl10 WL10 VSS 18.6f
cwl11 WL11 VSS 18.6f
cwl12 WL12 VSS 18.6f
cwl13 WL13 VSS 18.6f
cwl14 WL14 VSS 18.6f
cwl15 WL15 VSS 18.6f
cdwl DWL VSS 24.0f
crbl RBL VSS 7.8f
crblb RBLB VSS 5.5f
.ends
