v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up at minimum size: a longer channel is no weaker at fs_hot or ss in this kit, so the write is set by the pull-down and access widths} -360 -200 0 0 0.2 0.2 {}
T {pull-down 0.8 um: a read at sf_cold with the wordline at -100 mV lifts the node holding 0 by about 150 mV, and a write at fs_hot with the wordline at -66 mV still flips in about 3 ns} -360 -180 0 0 0.2 0.2 {}
T {access PMOS at minimum width, gate driven below ground by the booster during an access, which is what disturbs a read at sf} -360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=MPU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -60 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -80 -30 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -80 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=MPD1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -120 60 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -80 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 120 -30 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 120 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MPD2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
