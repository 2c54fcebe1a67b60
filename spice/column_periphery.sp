.subckt column_periphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 PRE_N WE WE_N SENSE_ON SAE_N C0 C0B C1 C1B C2 C2B C3 C3B D DB DOUT_V DOUT_VN VDD VSS

* PRECHARGE
xprecharge0 BL0 BLB0 PRE_N VDD precharge
xprecharge1 BL1 BLB1 PRE_N VDD precharge
xprecharge2 BL2 BLB2 PRE_N VDD precharge
xprecharge3 BL3 BLB3 PRE_N VDD precharge
xprecharge4 BL4 BLB4 PRE_N VDD precharge
xprecharge5 BL5 BLB5 PRE_N VDD precharge
xprecharge6 BL6 BLB6 PRE_N VDD precharge
xprecharge7 BL7 BLB7 PRE_N VDD precharge
xprecharge8 BL8 BLB8 PRE_N VDD precharge
xprecharge9 BL9 BLB9 PRE_N VDD precharge
xprecharge10 BL10 BLB10 PRE_N VDD precharge
xprecharge11 BL11 BLB11 PRE_N VDD precharge
xprecharge12 BL12 BLB12 PRE_N VDD precharge
xprecharge13 BL13 BLB13 PRE_N VDD precharge
xprecharge14 BL14 BLB14 PRE_N VDD precharge
xprecharge15 BL15 BLB15 PRE_N VDD precharge

* COLUMN PREDECODE
* Pair selects come from COL[2:1] and half selects from COL[3] with COL[0], so every
* column select settles with the address and WE_N and SAE_N pass a single gate.
xpair0 C1 C2 PAIR0 VDD VSS nor2
xpair1 C1B C2 PAIR1 VDD VSS nor2
xpair2 C1 C2B PAIR2 VDD VSS nor2
xpair3 C1B C2B PAIR3 VDD VSS nor2
xhalf0 C3 C0 HALF0 VDD VSS nor2
xhalf1 C3 C0B HALF1 VDD VSS nor2
xhalf2 C3B C0 HALF2 VDD VSS nor2
xhalf3 C3B C0B HALF3 VDD VSS nor2
xgroup0 PAIR0 C3B GROUP_N0 VDD VSS nand2
xgroup1 PAIR1 C3B GROUP_N1 VDD VSS nand2
xgroup2 PAIR2 C3B GROUP_N2 VDD VSS nand2
xgroup3 PAIR3 C3B GROUP_N3 VDD VSS nand2
xgroup4 PAIR0 C3 GROUP_N4 VDD VSS nand2
xgroup5 PAIR1 C3 GROUP_N5 VDD VSS nand2
xgroup6 PAIR2 C3 GROUP_N6 VDD VSS nand2
xgroup7 PAIR3 C3 GROUP_N7 VDD VSS nand2
xcolumn0 PAIR0 HALF0 COLUMN_N0 VDD VSS nand2
xcolumn1 PAIR0 HALF1 COLUMN_N1 VDD VSS nand2
xcolumn2 PAIR1 HALF0 COLUMN_N2 VDD VSS nand2
xcolumn3 PAIR1 HALF1 COLUMN_N3 VDD VSS nand2
xcolumn4 PAIR2 HALF0 COLUMN_N4 VDD VSS nand2
xcolumn5 PAIR2 HALF1 COLUMN_N5 VDD VSS nand2
xcolumn6 PAIR3 HALF0 COLUMN_N6 VDD VSS nand2
xcolumn7 PAIR3 HALF1 COLUMN_N7 VDD VSS nand2
xcolumn8 PAIR0 HALF2 COLUMN_N8 VDD VSS nand2
xcolumn9 PAIR0 HALF3 COLUMN_N9 VDD VSS nand2
xcolumn10 PAIR1 HALF2 COLUMN_N10 VDD VSS nand2
xcolumn11 PAIR1 HALF3 COLUMN_N11 VDD VSS nand2
xcolumn12 PAIR2 HALF2 COLUMN_N12 VDD VSS nand2
xcolumn13 PAIR2 HALF3 COLUMN_N13 VDD VSS nand2
xcolumn14 PAIR3 HALF2 COLUMN_N14 VDD VSS nand2
xcolumn15 PAIR3 HALF3 COLUMN_N15 VDD VSS nand2

* SENSE ENABLES
xsense_enable0 SAE_N GROUP_N0 SAE0 VDD VSS sense_enable
xsense_enable1 SAE_N GROUP_N1 SAE1 VDD VSS sense_enable
xsense_enable2 SAE_N GROUP_N2 SAE2 VDD VSS sense_enable
xsense_enable3 SAE_N GROUP_N3 SAE3 VDD VSS sense_enable
xsense_enable4 SAE_N GROUP_N4 SAE4 VDD VSS sense_enable
xsense_enable5 SAE_N GROUP_N5 SAE5 VDD VSS sense_enable
xsense_enable6 SAE_N GROUP_N6 SAE6 VDD VSS sense_enable
xsense_enable7 SAE_N GROUP_N7 SAE7 VDD VSS sense_enable

* WRITE SELECTS
xwrite_select0 WE_N COLUMN_N0 WSEL0 VDD VSS nor2
xwrite_select1 WE_N COLUMN_N1 WSEL1 VDD VSS nor2
xwrite_select2 WE_N COLUMN_N2 WSEL2 VDD VSS nor2
xwrite_select3 WE_N COLUMN_N3 WSEL3 VDD VSS nor2
xwrite_select4 WE_N COLUMN_N4 WSEL4 VDD VSS nor2
xwrite_select5 WE_N COLUMN_N5 WSEL5 VDD VSS nor2
xwrite_select6 WE_N COLUMN_N6 WSEL6 VDD VSS nor2
xwrite_select7 WE_N COLUMN_N7 WSEL7 VDD VSS nor2
xwrite_select8 WE_N COLUMN_N8 WSEL8 VDD VSS nor2
xwrite_select9 WE_N COLUMN_N9 WSEL9 VDD VSS nor2
xwrite_select10 WE_N COLUMN_N10 WSEL10 VDD VSS nor2
xwrite_select11 WE_N COLUMN_N11 WSEL11 VDD VSS nor2
xwrite_select12 WE_N COLUMN_N12 WSEL12 VDD VSS nor2
xwrite_select13 WE_N COLUMN_N13 WSEL13 VDD VSS nor2
xwrite_select14 WE_N COLUMN_N14 WSEL14 VDD VSS nor2
xwrite_select15 WE_N COLUMN_N15 WSEL15 VDD VSS nor2

* WRITE DRIVERS
* WE on VDDL turns the shared footer on a stage before WSEL rises, and holds it off in standby.
xfoot WRITE_FOOT WE VSS write_footer
xfoot_wires WRITE_FOOT VSS write_footer_wires
xwrite0 BL0 BLB0 WSEL0 D DB WRITE_FOOT VDD VSS write_driver
xwrite1 BL1 BLB1 WSEL1 D DB WRITE_FOOT VDD VSS write_driver
xwrite2 BL2 BLB2 WSEL2 D DB WRITE_FOOT VDD VSS write_driver
xwrite3 BL3 BLB3 WSEL3 D DB WRITE_FOOT VDD VSS write_driver
xwrite4 BL4 BLB4 WSEL4 D DB WRITE_FOOT VDD VSS write_driver
xwrite5 BL5 BLB5 WSEL5 D DB WRITE_FOOT VDD VSS write_driver
xwrite6 BL6 BLB6 WSEL6 D DB WRITE_FOOT VDD VSS write_driver
xwrite7 BL7 BLB7 WSEL7 D DB WRITE_FOOT VDD VSS write_driver
xwrite8 BL8 BLB8 WSEL8 D DB WRITE_FOOT VDD VSS write_driver
xwrite9 BL9 BLB9 WSEL9 D DB WRITE_FOOT VDD VSS write_driver
xwrite10 BL10 BLB10 WSEL10 D DB WRITE_FOOT VDD VSS write_driver
xwrite11 BL11 BLB11 WSEL11 D DB WRITE_FOOT VDD VSS write_driver
xwrite12 BL12 BLB12 WSEL12 D DB WRITE_FOOT VDD VSS write_driver
xwrite13 BL13 BLB13 WSEL13 D DB WRITE_FOOT VDD VSS write_driver
xwrite14 BL14 BLB14 WSEL14 D DB WRITE_FOOT VDD VSS write_driver
xwrite15 BL15 BLB15 WSEL15 D DB WRITE_FOOT VDD VSS write_driver

* READ MUX AND SENSE
* SENSE_ON follows FIRE on VDDL, so the shared footer is on through the whole access and off in standby.
xsense_foot SENSE_FOOT SENSE_ON VSS sense_footer
xsense_foot_wires SENSE_FOOT SENSE_ON VSS sense_footer_wires
xmux0 BL0 BLB0 BL1 BLB1 C0 C0B SBL0 SBLB0 VDD column_mux
xsense0 SBL0 SBLB0 SAE0 SET_N0 RESET_N0 SENSE_FOOT VDD VSS sense_amp
xmux1 BL2 BLB2 BL3 BLB3 C0 C0B SBL1 SBLB1 VDD column_mux
xsense1 SBL1 SBLB1 SAE1 SET_N1 RESET_N1 SENSE_FOOT VDD VSS sense_amp
xmux2 BL4 BLB4 BL5 BLB5 C0 C0B SBL2 SBLB2 VDD column_mux
xsense2 SBL2 SBLB2 SAE2 SET_N2 RESET_N2 SENSE_FOOT VDD VSS sense_amp
xmux3 BL6 BLB6 BL7 BLB7 C0 C0B SBL3 SBLB3 VDD column_mux
xsense3 SBL3 SBLB3 SAE3 SET_N3 RESET_N3 SENSE_FOOT VDD VSS sense_amp
xmux4 BL8 BLB8 BL9 BLB9 C0 C0B SBL4 SBLB4 VDD column_mux
xsense4 SBL4 SBLB4 SAE4 SET_N4 RESET_N4 SENSE_FOOT VDD VSS sense_amp
xmux5 BL10 BLB10 BL11 BLB11 C0 C0B SBL5 SBLB5 VDD column_mux
xsense5 SBL5 SBLB5 SAE5 SET_N5 RESET_N5 SENSE_FOOT VDD VSS sense_amp
xmux6 BL12 BLB12 BL13 BLB13 C0 C0B SBL6 SBLB6 VDD column_mux
xsense6 SBL6 SBLB6 SAE6 SET_N6 RESET_N6 SENSE_FOOT VDD VSS sense_amp
xmux7 BL14 BLB14 BL15 BLB15 C0 C0B SBL7 SBLB7 VDD column_mux
xsense7 SBL7 SBLB7 SAE7 SET_N7 RESET_N7 SENSE_FOOT VDD VSS sense_amp

* OUTPUT LATCH
xoutput SET_N0 SET_N1 SET_N2 SET_N3 SET_N4 SET_N5 SET_N6 SET_N7 RESET_N0 RESET_N1 RESET_N2 RESET_N3 RESET_N4 RESET_N5 RESET_N6 RESET_N7 DOUT_V DOUT_VN VDD VSS output_latch
xgather_wires SET_N0 SET_N1 SET_N2 SET_N3 SET_N4 SET_N5 SET_N6 SET_N7 RESET_N0 RESET_N1 RESET_N2 RESET_N3 RESET_N4 RESET_N5 RESET_N6 RESET_N7 SAE0 SAE1 SAE2 SAE3 SAE4 SAE5 SAE6 SAE7 VSS column_gather_wires
.ends

* The result lines run from each group to the output latch, 40 um on average at about
* 0.15 fF/um, and each sense enable runs about 10 um from its gate.
.subckt column_gather_wires SET_N0 SET_N1 SET_N2 SET_N3 SET_N4 SET_N5 SET_N6 SET_N7 RESET_N0 RESET_N1 RESET_N2 RESET_N3 RESET_N4 RESET_N5 RESET_N6 RESET_N7 SAE0 SAE1 SAE2 SAE3 SAE4 SAE5 SAE6 SAE7 VSS
cset_n0 SET_N0 VSS 6f
creset_n0 RESET_N0 VSS 6f
cset_n1 SET_N1 VSS 6f
creset_n1 RESET_N1 VSS 6f
cset_n2 SET_N2 VSS 6f
creset_n2 RESET_N2 VSS 6f
cset_n3 SET_N3 VSS 6f
creset_n3 RESET_N3 VSS 6f
cset_n4 SET_N4 VSS 6f
creset_n4 RESET_N4 VSS 6f
cset_n5 SET_N5 VSS 6f
creset_n5 RESET_N5 VSS 6f
cset_n6 SET_N6 VSS 6f
creset_n6 RESET_N6 VSS 6f
cset_n7 SET_N7 VSS 6f
creset_n7 RESET_N7 VSS 6f
csae0 SAE0 VSS 2f
csae1 SAE1 VSS 2f
csae2 SAE2 VSS 2f
csae3 SAE3 VSS 2f
csae4 SAE4 VSS 2f
csae5 SAE5 VSS 2f
csae6 SAE6 VSS 2f
csae7 SAE7 VSS 2f
.ends

* Control and address lines run about 80 um across the eight groups.
.subckt column_periphery_wires PRE_N WE WE_N SAE_N C0 C0B D DB VSS
cpre_n PRE_N VSS 12f
cwe WE VSS 12f
cwe_n WE_N VSS 12f
csae_n SAE_N VSS 12f
cc0 C0 VSS 12f
cc0b C0B VSS 12f
cd D VSS 12f
cdb DB VSS 12f
.ends

* The footer's line runs along the 16 write drivers, about 80 um.
.subckt write_footer_wires WRITE_FOOT VSS
cwrite_foot WRITE_FOOT VSS 12f
.ends

* The sense footer's line runs along the eight sense amplifiers, about 80 um, and SENSE_ON runs about 40 um
* from its buffer to the footer.
.subckt sense_footer_wires SENSE_FOOT SENSE_ON VSS
csense_foot SENSE_FOOT VSS 12f
csense_on SENSE_ON VSS 6f
.ends
