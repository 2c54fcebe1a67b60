* Wiring of the drawn core's lines as extracted, for the model and the datasheet. The macro's benches
* simulate the extracted core itself.
.subckt array_wires BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS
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
.ends
