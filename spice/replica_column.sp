.subckt replica_column DWL PRE_N RBL RBLB DONE_V DONE_VN VDD VSS
* The replica cells are drawn in the core. Only the dummy row's replica cell reads on DWL, which lengthens
* the write pulse by about 2.3 ns at fs_hot against two cells, where the written cell flips only once the
* boost has arrived.
* PRECHARGE
xprecharge RBL RBLB PRE_N VDD precharge
* DETECTOR
xdetector RBL RBLB DWL PRE_N DONE_V DONE_VN VDD VSS replica_detector
.ends
