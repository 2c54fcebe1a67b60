array standby leakage

* SUPPLY
vvdd vdd 0 {vdd}

* CORE
xcore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL RBL RBLB vdd 0 core
.include ../spice/core.sp

* IDLE PINS
* Bitlines, wordlines and DWL sit at VDD through 1 kohm, as precharge and the idle row
* drivers hold them, so their leakage is drawn from the same supply.
rbl0 vdd BL0 1k
rblb0 vdd BLB0 1k
rbl1 vdd BL1 1k
rblb1 vdd BLB1 1k
rbl2 vdd BL2 1k
rblb2 vdd BLB2 1k
rbl3 vdd BL3 1k
rblb3 vdd BLB3 1k
rbl4 vdd BL4 1k
rblb4 vdd BLB4 1k
rbl5 vdd BL5 1k
rblb5 vdd BLB5 1k
rbl6 vdd BL6 1k
rblb6 vdd BLB6 1k
rbl7 vdd BL7 1k
rblb7 vdd BLB7 1k
rbl8 vdd BL8 1k
rblb8 vdd BLB8 1k
rbl9 vdd BL9 1k
rblb9 vdd BLB9 1k
rbl10 vdd BL10 1k
rblb10 vdd BLB10 1k
rbl11 vdd BL11 1k
rblb11 vdd BLB11 1k
rbl12 vdd BL12 1k
rblb12 vdd BLB12 1k
rbl13 vdd BL13 1k
rblb13 vdd BLB13 1k
rbl14 vdd BL14 1k
rblb14 vdd BLB14 1k
rbl15 vdd BL15 1k
rblb15 vdd BLB15 1k
rrbl vdd RBL 1k
rrblb vdd RBLB 1k
rwl0 vdd WL0 1k
rwl1 vdd WL1 1k
rwl2 vdd WL2 1k
rwl3 vdd WL3 1k
rwl4 vdd WL4 1k
rwl5 vdd WL5 1k
rwl6 vdd WL6 1k
rwl7 vdd WL7 1k
rwl8 vdd WL8 1k
rwl9 vdd WL9 1k
rwl10 vdd WL10 1k
rwl11 vdd WL11 1k
rwl12 vdd WL12 1k
rwl13 vdd WL13 1k
rwl14 vdd WL14 1k
rwl15 vdd WL15 1k
rdwl vdd DWL 1k

* CHECKERBOARD
.ic v(xcore.xrow0_column0.q)={vdd} v(xcore.xrow0_column0.qb)=0 v(xcore.xrow0_column1.q)=0 v(xcore.xrow0_column1.qb)={vdd} v(xcore.xrow0_column2.q)={vdd} v(xcore.xrow0_column2.qb)=0 v(xcore.xrow0_column3.q)=0 v(xcore.xrow0_column3.qb)={vdd} v(xcore.xrow0_column4.q)={vdd} v(xcore.xrow0_column4.qb)=0 v(xcore.xrow0_column5.q)=0 v(xcore.xrow0_column5.qb)={vdd} v(xcore.xrow0_column6.q)={vdd} v(xcore.xrow0_column6.qb)=0 v(xcore.xrow0_column7.q)=0 v(xcore.xrow0_column7.qb)={vdd} v(xcore.xrow0_column8.q)={vdd} v(xcore.xrow0_column8.qb)=0 v(xcore.xrow0_column9.q)=0 v(xcore.xrow0_column9.qb)={vdd} v(xcore.xrow0_column10.q)={vdd} v(xcore.xrow0_column10.qb)=0 v(xcore.xrow0_column11.q)=0 v(xcore.xrow0_column11.qb)={vdd} v(xcore.xrow0_column12.q)={vdd} v(xcore.xrow0_column12.qb)=0 v(xcore.xrow0_column13.q)=0 v(xcore.xrow0_column13.qb)={vdd} v(xcore.xrow0_column14.q)={vdd} v(xcore.xrow0_column14.qb)=0 v(xcore.xrow0_column15.q)=0 v(xcore.xrow0_column15.qb)={vdd}
.ic v(xcore.xrow1_column0.q)=0 v(xcore.xrow1_column0.qb)={vdd} v(xcore.xrow1_column1.q)={vdd} v(xcore.xrow1_column1.qb)=0 v(xcore.xrow1_column2.q)=0 v(xcore.xrow1_column2.qb)={vdd} v(xcore.xrow1_column3.q)={vdd} v(xcore.xrow1_column3.qb)=0 v(xcore.xrow1_column4.q)=0 v(xcore.xrow1_column4.qb)={vdd} v(xcore.xrow1_column5.q)={vdd} v(xcore.xrow1_column5.qb)=0 v(xcore.xrow1_column6.q)=0 v(xcore.xrow1_column6.qb)={vdd} v(xcore.xrow1_column7.q)={vdd} v(xcore.xrow1_column7.qb)=0 v(xcore.xrow1_column8.q)=0 v(xcore.xrow1_column8.qb)={vdd} v(xcore.xrow1_column9.q)={vdd} v(xcore.xrow1_column9.qb)=0 v(xcore.xrow1_column10.q)=0 v(xcore.xrow1_column10.qb)={vdd} v(xcore.xrow1_column11.q)={vdd} v(xcore.xrow1_column11.qb)=0 v(xcore.xrow1_column12.q)=0 v(xcore.xrow1_column12.qb)={vdd} v(xcore.xrow1_column13.q)={vdd} v(xcore.xrow1_column13.qb)=0 v(xcore.xrow1_column14.q)=0 v(xcore.xrow1_column14.qb)={vdd} v(xcore.xrow1_column15.q)={vdd} v(xcore.xrow1_column15.qb)=0
.ic v(xcore.xrow2_column0.q)={vdd} v(xcore.xrow2_column0.qb)=0 v(xcore.xrow2_column1.q)=0 v(xcore.xrow2_column1.qb)={vdd} v(xcore.xrow2_column2.q)={vdd} v(xcore.xrow2_column2.qb)=0 v(xcore.xrow2_column3.q)=0 v(xcore.xrow2_column3.qb)={vdd} v(xcore.xrow2_column4.q)={vdd} v(xcore.xrow2_column4.qb)=0 v(xcore.xrow2_column5.q)=0 v(xcore.xrow2_column5.qb)={vdd} v(xcore.xrow2_column6.q)={vdd} v(xcore.xrow2_column6.qb)=0 v(xcore.xrow2_column7.q)=0 v(xcore.xrow2_column7.qb)={vdd} v(xcore.xrow2_column8.q)={vdd} v(xcore.xrow2_column8.qb)=0 v(xcore.xrow2_column9.q)=0 v(xcore.xrow2_column9.qb)={vdd} v(xcore.xrow2_column10.q)={vdd} v(xcore.xrow2_column10.qb)=0 v(xcore.xrow2_column11.q)=0 v(xcore.xrow2_column11.qb)={vdd} v(xcore.xrow2_column12.q)={vdd} v(xcore.xrow2_column12.qb)=0 v(xcore.xrow2_column13.q)=0 v(xcore.xrow2_column13.qb)={vdd} v(xcore.xrow2_column14.q)={vdd} v(xcore.xrow2_column14.qb)=0 v(xcore.xrow2_column15.q)=0 v(xcore.xrow2_column15.qb)={vdd}
.ic v(xcore.xrow3_column0.q)=0 v(xcore.xrow3_column0.qb)={vdd} v(xcore.xrow3_column1.q)={vdd} v(xcore.xrow3_column1.qb)=0 v(xcore.xrow3_column2.q)=0 v(xcore.xrow3_column2.qb)={vdd} v(xcore.xrow3_column3.q)={vdd} v(xcore.xrow3_column3.qb)=0 v(xcore.xrow3_column4.q)=0 v(xcore.xrow3_column4.qb)={vdd} v(xcore.xrow3_column5.q)={vdd} v(xcore.xrow3_column5.qb)=0 v(xcore.xrow3_column6.q)=0 v(xcore.xrow3_column6.qb)={vdd} v(xcore.xrow3_column7.q)={vdd} v(xcore.xrow3_column7.qb)=0 v(xcore.xrow3_column8.q)=0 v(xcore.xrow3_column8.qb)={vdd} v(xcore.xrow3_column9.q)={vdd} v(xcore.xrow3_column9.qb)=0 v(xcore.xrow3_column10.q)=0 v(xcore.xrow3_column10.qb)={vdd} v(xcore.xrow3_column11.q)={vdd} v(xcore.xrow3_column11.qb)=0 v(xcore.xrow3_column12.q)=0 v(xcore.xrow3_column12.qb)={vdd} v(xcore.xrow3_column13.q)={vdd} v(xcore.xrow3_column13.qb)=0 v(xcore.xrow3_column14.q)=0 v(xcore.xrow3_column14.qb)={vdd} v(xcore.xrow3_column15.q)={vdd} v(xcore.xrow3_column15.qb)=0
.ic v(xcore.xrow4_column0.q)={vdd} v(xcore.xrow4_column0.qb)=0 v(xcore.xrow4_column1.q)=0 v(xcore.xrow4_column1.qb)={vdd} v(xcore.xrow4_column2.q)={vdd} v(xcore.xrow4_column2.qb)=0 v(xcore.xrow4_column3.q)=0 v(xcore.xrow4_column3.qb)={vdd} v(xcore.xrow4_column4.q)={vdd} v(xcore.xrow4_column4.qb)=0 v(xcore.xrow4_column5.q)=0 v(xcore.xrow4_column5.qb)={vdd} v(xcore.xrow4_column6.q)={vdd} v(xcore.xrow4_column6.qb)=0 v(xcore.xrow4_column7.q)=0 v(xcore.xrow4_column7.qb)={vdd} v(xcore.xrow4_column8.q)={vdd} v(xcore.xrow4_column8.qb)=0 v(xcore.xrow4_column9.q)=0 v(xcore.xrow4_column9.qb)={vdd} v(xcore.xrow4_column10.q)={vdd} v(xcore.xrow4_column10.qb)=0 v(xcore.xrow4_column11.q)=0 v(xcore.xrow4_column11.qb)={vdd} v(xcore.xrow4_column12.q)={vdd} v(xcore.xrow4_column12.qb)=0 v(xcore.xrow4_column13.q)=0 v(xcore.xrow4_column13.qb)={vdd} v(xcore.xrow4_column14.q)={vdd} v(xcore.xrow4_column14.qb)=0 v(xcore.xrow4_column15.q)=0 v(xcore.xrow4_column15.qb)={vdd}
.ic v(xcore.xrow5_column0.q)=0 v(xcore.xrow5_column0.qb)={vdd} v(xcore.xrow5_column1.q)={vdd} v(xcore.xrow5_column1.qb)=0 v(xcore.xrow5_column2.q)=0 v(xcore.xrow5_column2.qb)={vdd} v(xcore.xrow5_column3.q)={vdd} v(xcore.xrow5_column3.qb)=0 v(xcore.xrow5_column4.q)=0 v(xcore.xrow5_column4.qb)={vdd} v(xcore.xrow5_column5.q)={vdd} v(xcore.xrow5_column5.qb)=0 v(xcore.xrow5_column6.q)=0 v(xcore.xrow5_column6.qb)={vdd} v(xcore.xrow5_column7.q)={vdd} v(xcore.xrow5_column7.qb)=0 v(xcore.xrow5_column8.q)=0 v(xcore.xrow5_column8.qb)={vdd} v(xcore.xrow5_column9.q)={vdd} v(xcore.xrow5_column9.qb)=0 v(xcore.xrow5_column10.q)=0 v(xcore.xrow5_column10.qb)={vdd} v(xcore.xrow5_column11.q)={vdd} v(xcore.xrow5_column11.qb)=0 v(xcore.xrow5_column12.q)=0 v(xcore.xrow5_column12.qb)={vdd} v(xcore.xrow5_column13.q)={vdd} v(xcore.xrow5_column13.qb)=0 v(xcore.xrow5_column14.q)=0 v(xcore.xrow5_column14.qb)={vdd} v(xcore.xrow5_column15.q)={vdd} v(xcore.xrow5_column15.qb)=0
.ic v(xcore.xrow6_column0.q)={vdd} v(xcore.xrow6_column0.qb)=0 v(xcore.xrow6_column1.q)=0 v(xcore.xrow6_column1.qb)={vdd} v(xcore.xrow6_column2.q)={vdd} v(xcore.xrow6_column2.qb)=0 v(xcore.xrow6_column3.q)=0 v(xcore.xrow6_column3.qb)={vdd} v(xcore.xrow6_column4.q)={vdd} v(xcore.xrow6_column4.qb)=0 v(xcore.xrow6_column5.q)=0 v(xcore.xrow6_column5.qb)={vdd} v(xcore.xrow6_column6.q)={vdd} v(xcore.xrow6_column6.qb)=0 v(xcore.xrow6_column7.q)=0 v(xcore.xrow6_column7.qb)={vdd} v(xcore.xrow6_column8.q)={vdd} v(xcore.xrow6_column8.qb)=0 v(xcore.xrow6_column9.q)=0 v(xcore.xrow6_column9.qb)={vdd} v(xcore.xrow6_column10.q)={vdd} v(xcore.xrow6_column10.qb)=0 v(xcore.xrow6_column11.q)=0 v(xcore.xrow6_column11.qb)={vdd} v(xcore.xrow6_column12.q)={vdd} v(xcore.xrow6_column12.qb)=0 v(xcore.xrow6_column13.q)=0 v(xcore.xrow6_column13.qb)={vdd} v(xcore.xrow6_column14.q)={vdd} v(xcore.xrow6_column14.qb)=0 v(xcore.xrow6_column15.q)=0 v(xcore.xrow6_column15.qb)={vdd}
.ic v(xcore.xrow7_column0.q)=0 v(xcore.xrow7_column0.qb)={vdd} v(xcore.xrow7_column1.q)={vdd} v(xcore.xrow7_column1.qb)=0 v(xcore.xrow7_column2.q)=0 v(xcore.xrow7_column2.qb)={vdd} v(xcore.xrow7_column3.q)={vdd} v(xcore.xrow7_column3.qb)=0 v(xcore.xrow7_column4.q)=0 v(xcore.xrow7_column4.qb)={vdd} v(xcore.xrow7_column5.q)={vdd} v(xcore.xrow7_column5.qb)=0 v(xcore.xrow7_column6.q)=0 v(xcore.xrow7_column6.qb)={vdd} v(xcore.xrow7_column7.q)={vdd} v(xcore.xrow7_column7.qb)=0 v(xcore.xrow7_column8.q)=0 v(xcore.xrow7_column8.qb)={vdd} v(xcore.xrow7_column9.q)={vdd} v(xcore.xrow7_column9.qb)=0 v(xcore.xrow7_column10.q)=0 v(xcore.xrow7_column10.qb)={vdd} v(xcore.xrow7_column11.q)={vdd} v(xcore.xrow7_column11.qb)=0 v(xcore.xrow7_column12.q)=0 v(xcore.xrow7_column12.qb)={vdd} v(xcore.xrow7_column13.q)={vdd} v(xcore.xrow7_column13.qb)=0 v(xcore.xrow7_column14.q)=0 v(xcore.xrow7_column14.qb)={vdd} v(xcore.xrow7_column15.q)={vdd} v(xcore.xrow7_column15.qb)=0
.ic v(xcore.xrow8_column0.q)={vdd} v(xcore.xrow8_column0.qb)=0 v(xcore.xrow8_column1.q)=0 v(xcore.xrow8_column1.qb)={vdd} v(xcore.xrow8_column2.q)={vdd} v(xcore.xrow8_column2.qb)=0 v(xcore.xrow8_column3.q)=0 v(xcore.xrow8_column3.qb)={vdd} v(xcore.xrow8_column4.q)={vdd} v(xcore.xrow8_column4.qb)=0 v(xcore.xrow8_column5.q)=0 v(xcore.xrow8_column5.qb)={vdd} v(xcore.xrow8_column6.q)={vdd} v(xcore.xrow8_column6.qb)=0 v(xcore.xrow8_column7.q)=0 v(xcore.xrow8_column7.qb)={vdd} v(xcore.xrow8_column8.q)={vdd} v(xcore.xrow8_column8.qb)=0 v(xcore.xrow8_column9.q)=0 v(xcore.xrow8_column9.qb)={vdd} v(xcore.xrow8_column10.q)={vdd} v(xcore.xrow8_column10.qb)=0 v(xcore.xrow8_column11.q)=0 v(xcore.xrow8_column11.qb)={vdd} v(xcore.xrow8_column12.q)={vdd} v(xcore.xrow8_column12.qb)=0 v(xcore.xrow8_column13.q)=0 v(xcore.xrow8_column13.qb)={vdd} v(xcore.xrow8_column14.q)={vdd} v(xcore.xrow8_column14.qb)=0 v(xcore.xrow8_column15.q)=0 v(xcore.xrow8_column15.qb)={vdd}
.ic v(xcore.xrow9_column0.q)=0 v(xcore.xrow9_column0.qb)={vdd} v(xcore.xrow9_column1.q)={vdd} v(xcore.xrow9_column1.qb)=0 v(xcore.xrow9_column2.q)=0 v(xcore.xrow9_column2.qb)={vdd} v(xcore.xrow9_column3.q)={vdd} v(xcore.xrow9_column3.qb)=0 v(xcore.xrow9_column4.q)=0 v(xcore.xrow9_column4.qb)={vdd} v(xcore.xrow9_column5.q)={vdd} v(xcore.xrow9_column5.qb)=0 v(xcore.xrow9_column6.q)=0 v(xcore.xrow9_column6.qb)={vdd} v(xcore.xrow9_column7.q)={vdd} v(xcore.xrow9_column7.qb)=0 v(xcore.xrow9_column8.q)=0 v(xcore.xrow9_column8.qb)={vdd} v(xcore.xrow9_column9.q)={vdd} v(xcore.xrow9_column9.qb)=0 v(xcore.xrow9_column10.q)=0 v(xcore.xrow9_column10.qb)={vdd} v(xcore.xrow9_column11.q)={vdd} v(xcore.xrow9_column11.qb)=0 v(xcore.xrow9_column12.q)=0 v(xcore.xrow9_column12.qb)={vdd} v(xcore.xrow9_column13.q)={vdd} v(xcore.xrow9_column13.qb)=0 v(xcore.xrow9_column14.q)=0 v(xcore.xrow9_column14.qb)={vdd} v(xcore.xrow9_column15.q)={vdd} v(xcore.xrow9_column15.qb)=0
.ic v(xcore.xrow10_column0.q)={vdd} v(xcore.xrow10_column0.qb)=0 v(xcore.xrow10_column1.q)=0 v(xcore.xrow10_column1.qb)={vdd} v(xcore.xrow10_column2.q)={vdd} v(xcore.xrow10_column2.qb)=0 v(xcore.xrow10_column3.q)=0 v(xcore.xrow10_column3.qb)={vdd} v(xcore.xrow10_column4.q)={vdd} v(xcore.xrow10_column4.qb)=0 v(xcore.xrow10_column5.q)=0 v(xcore.xrow10_column5.qb)={vdd} v(xcore.xrow10_column6.q)={vdd} v(xcore.xrow10_column6.qb)=0 v(xcore.xrow10_column7.q)=0 v(xcore.xrow10_column7.qb)={vdd} v(xcore.xrow10_column8.q)={vdd} v(xcore.xrow10_column8.qb)=0 v(xcore.xrow10_column9.q)=0 v(xcore.xrow10_column9.qb)={vdd} v(xcore.xrow10_column10.q)={vdd} v(xcore.xrow10_column10.qb)=0 v(xcore.xrow10_column11.q)=0 v(xcore.xrow10_column11.qb)={vdd} v(xcore.xrow10_column12.q)={vdd} v(xcore.xrow10_column12.qb)=0 v(xcore.xrow10_column13.q)=0 v(xcore.xrow10_column13.qb)={vdd} v(xcore.xrow10_column14.q)={vdd} v(xcore.xrow10_column14.qb)=0 v(xcore.xrow10_column15.q)=0 v(xcore.xrow10_column15.qb)={vdd}
.ic v(xcore.xrow11_column0.q)=0 v(xcore.xrow11_column0.qb)={vdd} v(xcore.xrow11_column1.q)={vdd} v(xcore.xrow11_column1.qb)=0 v(xcore.xrow11_column2.q)=0 v(xcore.xrow11_column2.qb)={vdd} v(xcore.xrow11_column3.q)={vdd} v(xcore.xrow11_column3.qb)=0 v(xcore.xrow11_column4.q)=0 v(xcore.xrow11_column4.qb)={vdd} v(xcore.xrow11_column5.q)={vdd} v(xcore.xrow11_column5.qb)=0 v(xcore.xrow11_column6.q)=0 v(xcore.xrow11_column6.qb)={vdd} v(xcore.xrow11_column7.q)={vdd} v(xcore.xrow11_column7.qb)=0 v(xcore.xrow11_column8.q)=0 v(xcore.xrow11_column8.qb)={vdd} v(xcore.xrow11_column9.q)={vdd} v(xcore.xrow11_column9.qb)=0 v(xcore.xrow11_column10.q)=0 v(xcore.xrow11_column10.qb)={vdd} v(xcore.xrow11_column11.q)={vdd} v(xcore.xrow11_column11.qb)=0 v(xcore.xrow11_column12.q)=0 v(xcore.xrow11_column12.qb)={vdd} v(xcore.xrow11_column13.q)={vdd} v(xcore.xrow11_column13.qb)=0 v(xcore.xrow11_column14.q)=0 v(xcore.xrow11_column14.qb)={vdd} v(xcore.xrow11_column15.q)={vdd} v(xcore.xrow11_column15.qb)=0
.ic v(xcore.xrow12_column0.q)={vdd} v(xcore.xrow12_column0.qb)=0 v(xcore.xrow12_column1.q)=0 v(xcore.xrow12_column1.qb)={vdd} v(xcore.xrow12_column2.q)={vdd} v(xcore.xrow12_column2.qb)=0 v(xcore.xrow12_column3.q)=0 v(xcore.xrow12_column3.qb)={vdd} v(xcore.xrow12_column4.q)={vdd} v(xcore.xrow12_column4.qb)=0 v(xcore.xrow12_column5.q)=0 v(xcore.xrow12_column5.qb)={vdd} v(xcore.xrow12_column6.q)={vdd} v(xcore.xrow12_column6.qb)=0 v(xcore.xrow12_column7.q)=0 v(xcore.xrow12_column7.qb)={vdd} v(xcore.xrow12_column8.q)={vdd} v(xcore.xrow12_column8.qb)=0 v(xcore.xrow12_column9.q)=0 v(xcore.xrow12_column9.qb)={vdd} v(xcore.xrow12_column10.q)={vdd} v(xcore.xrow12_column10.qb)=0 v(xcore.xrow12_column11.q)=0 v(xcore.xrow12_column11.qb)={vdd} v(xcore.xrow12_column12.q)={vdd} v(xcore.xrow12_column12.qb)=0 v(xcore.xrow12_column13.q)=0 v(xcore.xrow12_column13.qb)={vdd} v(xcore.xrow12_column14.q)={vdd} v(xcore.xrow12_column14.qb)=0 v(xcore.xrow12_column15.q)=0 v(xcore.xrow12_column15.qb)={vdd}
.ic v(xcore.xrow13_column0.q)=0 v(xcore.xrow13_column0.qb)={vdd} v(xcore.xrow13_column1.q)={vdd} v(xcore.xrow13_column1.qb)=0 v(xcore.xrow13_column2.q)=0 v(xcore.xrow13_column2.qb)={vdd} v(xcore.xrow13_column3.q)={vdd} v(xcore.xrow13_column3.qb)=0 v(xcore.xrow13_column4.q)=0 v(xcore.xrow13_column4.qb)={vdd} v(xcore.xrow13_column5.q)={vdd} v(xcore.xrow13_column5.qb)=0 v(xcore.xrow13_column6.q)=0 v(xcore.xrow13_column6.qb)={vdd} v(xcore.xrow13_column7.q)={vdd} v(xcore.xrow13_column7.qb)=0 v(xcore.xrow13_column8.q)=0 v(xcore.xrow13_column8.qb)={vdd} v(xcore.xrow13_column9.q)={vdd} v(xcore.xrow13_column9.qb)=0 v(xcore.xrow13_column10.q)=0 v(xcore.xrow13_column10.qb)={vdd} v(xcore.xrow13_column11.q)={vdd} v(xcore.xrow13_column11.qb)=0 v(xcore.xrow13_column12.q)=0 v(xcore.xrow13_column12.qb)={vdd} v(xcore.xrow13_column13.q)={vdd} v(xcore.xrow13_column13.qb)=0 v(xcore.xrow13_column14.q)=0 v(xcore.xrow13_column14.qb)={vdd} v(xcore.xrow13_column15.q)={vdd} v(xcore.xrow13_column15.qb)=0
.ic v(xcore.xrow14_column0.q)={vdd} v(xcore.xrow14_column0.qb)=0 v(xcore.xrow14_column1.q)=0 v(xcore.xrow14_column1.qb)={vdd} v(xcore.xrow14_column2.q)={vdd} v(xcore.xrow14_column2.qb)=0 v(xcore.xrow14_column3.q)=0 v(xcore.xrow14_column3.qb)={vdd} v(xcore.xrow14_column4.q)={vdd} v(xcore.xrow14_column4.qb)=0 v(xcore.xrow14_column5.q)=0 v(xcore.xrow14_column5.qb)={vdd} v(xcore.xrow14_column6.q)={vdd} v(xcore.xrow14_column6.qb)=0 v(xcore.xrow14_column7.q)=0 v(xcore.xrow14_column7.qb)={vdd} v(xcore.xrow14_column8.q)={vdd} v(xcore.xrow14_column8.qb)=0 v(xcore.xrow14_column9.q)=0 v(xcore.xrow14_column9.qb)={vdd} v(xcore.xrow14_column10.q)={vdd} v(xcore.xrow14_column10.qb)=0 v(xcore.xrow14_column11.q)=0 v(xcore.xrow14_column11.qb)={vdd} v(xcore.xrow14_column12.q)={vdd} v(xcore.xrow14_column12.qb)=0 v(xcore.xrow14_column13.q)=0 v(xcore.xrow14_column13.qb)={vdd} v(xcore.xrow14_column14.q)={vdd} v(xcore.xrow14_column14.qb)=0 v(xcore.xrow14_column15.q)=0 v(xcore.xrow14_column15.qb)={vdd}
.ic v(xcore.xrow15_column0.q)=0 v(xcore.xrow15_column0.qb)={vdd} v(xcore.xrow15_column1.q)={vdd} v(xcore.xrow15_column1.qb)=0 v(xcore.xrow15_column2.q)=0 v(xcore.xrow15_column2.qb)={vdd} v(xcore.xrow15_column3.q)={vdd} v(xcore.xrow15_column3.qb)=0 v(xcore.xrow15_column4.q)=0 v(xcore.xrow15_column4.qb)={vdd} v(xcore.xrow15_column5.q)={vdd} v(xcore.xrow15_column5.qb)=0 v(xcore.xrow15_column6.q)=0 v(xcore.xrow15_column6.qb)={vdd} v(xcore.xrow15_column7.q)={vdd} v(xcore.xrow15_column7.qb)=0 v(xcore.xrow15_column8.q)=0 v(xcore.xrow15_column8.qb)={vdd} v(xcore.xrow15_column9.q)={vdd} v(xcore.xrow15_column9.qb)=0 v(xcore.xrow15_column10.q)=0 v(xcore.xrow15_column10.qb)={vdd} v(xcore.xrow15_column11.q)={vdd} v(xcore.xrow15_column11.qb)=0 v(xcore.xrow15_column12.q)=0 v(xcore.xrow15_column12.qb)={vdd} v(xcore.xrow15_column13.q)={vdd} v(xcore.xrow15_column13.qb)=0 v(xcore.xrow15_column14.q)=0 v(xcore.xrow15_column14.qb)={vdd} v(xcore.xrow15_column15.q)={vdd} v(xcore.xrow15_column15.qb)=0
* The dummy row is preset too, or its symmetric cells start and stay metastable.
.ic v(xcore.xdummy_column0.q)={vdd} v(xcore.xdummy_column0.qb)=0 v(xcore.xdummy_column1.q)=0 v(xcore.xdummy_column1.qb)={vdd} v(xcore.xdummy_column2.q)={vdd} v(xcore.xdummy_column2.qb)=0 v(xcore.xdummy_column3.q)=0 v(xcore.xdummy_column3.qb)={vdd} v(xcore.xdummy_column4.q)={vdd} v(xcore.xdummy_column4.qb)=0 v(xcore.xdummy_column5.q)=0 v(xcore.xdummy_column5.qb)={vdd} v(xcore.xdummy_column6.q)={vdd} v(xcore.xdummy_column6.qb)=0 v(xcore.xdummy_column7.q)=0 v(xcore.xdummy_column7.qb)={vdd} v(xcore.xdummy_column8.q)={vdd} v(xcore.xdummy_column8.qb)=0 v(xcore.xdummy_column9.q)=0 v(xcore.xdummy_column9.qb)={vdd} v(xcore.xdummy_column10.q)={vdd} v(xcore.xdummy_column10.qb)=0 v(xcore.xdummy_column11.q)=0 v(xcore.xdummy_column11.qb)={vdd} v(xcore.xdummy_column12.q)={vdd} v(xcore.xdummy_column12.qb)=0 v(xcore.xdummy_column13.q)=0 v(xcore.xdummy_column13.qb)={vdd} v(xcore.xdummy_column14.q)={vdd} v(xcore.xdummy_column14.qb)=0 v(xcore.xdummy_column15.q)=0 v(xcore.xdummy_column15.qb)={vdd}

* RUN
.save i(vvdd) v(xcore.xrow0_column0.q) v(xcore.xrow0_column1.q)
.tran 1n 200n
.meas tran supply_current avg i(vvdd) from=150n to=200n
.meas tran leakage_na_per_bit param='-supply_current / 256 * 1e9'
.meas tran held_one_v find v(xcore.xrow0_column0.q) at=200n
.meas tran held_zero_v find v(xcore.xrow0_column1.q) at=200n
.end
