* ROW 0 AND A STAND-IN FOR ROWS 1 TO 15
* Each bitline carries one wide off access PMOS for the drains, junctions and leakage of the 15 idle cells of its
* column, with its far side at ground as a stored 0 would hold it, the worst case for a bitline held high.
* The idle wordlines keep the gate load of their 16 access pairs.
.subckt array BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
xr0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 VDD VSS array_row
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
.ends
