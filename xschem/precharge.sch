v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge PMOS refill a bitline written to ground within a few ns at ss_cold, and they sit on in standby with no drain-source voltage, so leakage does not limit their width} -400 -400 0 0 0.2 0.2 {}
T {equaliser at half width evens the two bitlines after a read, the precharge devices do the charging} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPBL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=BL}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=BL}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=BLB}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=PRE_N}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VDD}
