.subckt replica_column DWL PRE_N RBL RBLB DONE_V DONE_VN VDD VSS
* The replica cells are drawn in the core. Four of them read on DWL, so that at ss_cold RBL is past the detector's
* trip before the detector is fully enabled, and one weak cell cannot hold RBL near the floor of a PMOS-access
* bitline and delay DONE.
* PRECHARGE
xprecharge RBL RBLB PRE_N VDD precharge
* DETECTOR
xdetector RBL RBLB DWL PRE_N DONE_V DONE_VN VDD VSS replica_detector
.ends
