.subckt replica_column DWL PRE_N RBL RBLB DONE_V DONE_VN VDD VSS
* The replica cells are drawn in the core. Only the dummy row's replica cell reads on DWL, which lengthens
* the write pulse by about 2.3 ns at fs_hot against two cells, where the written cell flips only once the
* boost has arrived.
* PRECHARGE
xprecharge RBL RBLB PRE_N VDD precharge
* DETECTOR
xdetector RBL RBLB DWL PRE_N DONE_V DONE_VN VDD VSS replica_detector
.ends

* Replica bitline wiring as extracted from the drawn core, for the model. The macro simulates the extracted core.
.subckt replica_column_wires RBL RBLB VSS
crbl RBL VSS 7.8f
crblb RBLB VSS 5.4f
.ends
