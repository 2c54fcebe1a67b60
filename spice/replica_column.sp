.subckt replica_column DWL PRE_N DONE_V DONE_VN VDD VSS
* REPLICA CELLS
* One cell reads on DWL and the others stay off with WL at VDD. A single cell lengthens the write
* pulse by about 2.3 ns at fs_hot, where the written cell flips only once the boost has arrived.
xcell0 RBL RBLB DWL VDD VSS replica_cell
xcell1 RBL RBLB VDD VDD VSS replica_cell
xcell2 RBL RBLB VDD VDD VSS replica_cell
xcell3 RBL RBLB VDD VDD VSS replica_cell
xcell4 RBL RBLB VDD VDD VSS replica_cell
xcell5 RBL RBLB VDD VDD VSS replica_cell
xcell6 RBL RBLB VDD VDD VSS replica_cell
xcell7 RBL RBLB VDD VDD VSS replica_cell
xcell8 RBL RBLB VDD VDD VSS replica_cell
xcell9 RBL RBLB VDD VDD VSS replica_cell
xcell10 RBL RBLB VDD VDD VSS replica_cell
xcell11 RBL RBLB VDD VDD VSS replica_cell
xcell12 RBL RBLB VDD VDD VSS replica_cell
xcell13 RBL RBLB VDD VDD VSS replica_cell
xcell14 RBL RBLB VDD VDD VSS replica_cell
xcell15 RBL RBLB VDD VDD VSS replica_cell
* PRECHARGE
xprecharge RBL RBLB PRE_N VDD precharge
* DETECTOR
xdetector RBL RBLB DWL PRE_N DONE_V DONE_VN VDD VSS replica_detector
* WIRES
xwires RBL RBLB VSS replica_column_wires
.ends

* Metal2 bitlines of about 40 um, as in an array column. RBL and RBLB stay inside the column,
* so its level instantiates these loads itself, and they are dropped with the array's once it is extracted.
.subckt replica_column_wires RBL RBLB VSS
crbl RBL VSS 6f
crblb RBLB VSS 6f
.ends
