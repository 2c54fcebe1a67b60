v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up 0.15/2 um: a write pulls Q down through the access PMOS against it. At this width the lv PMOS drives more at L = 0.2 to 0.5 um than at 0.13 um at ss, and length weakens it only from about 1 um. At 2 um it drives 140 nA at fs_hot and 77 nA at ss_cold, against 465 and 220 nA at 0.5 um, so a mismatched cell writes at fs_hot with the boost at its floor, and the cell leaks less at ff_hot} -360 -200 0 0 0.2 0.2 {}
T {pull-down 0.5/0.15 um: a read at sf_cold with the wordline at -124 mV and 40 fF bitlines lifts the node holding 0 by at most 250 mV in 30 mismatch samples, against a trip point above 330 mV, and at L = 0.15 um the same read costs less leakage than at 0.13 or 0.2 um} -360 -180 0 0 0.2 0.2 {}
T {access PMOS at minimum size: L = 0.2 um cost the write at fs_hot more than it eased the read at sf_cold, and W = 0.2 um moved the write's flip level at fs_hot 3 to 4 mV deeper} -360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=MPU1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -60 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -80 -30 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -80 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=MPD1 l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -120 60 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -80 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPU2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 120 -30 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 120 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MPD2 l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 80 60 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 120 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MPA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -320 0 0 0 {name=l18 lab=WL}
C {lab_pin.sym} -280 30 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -280 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
