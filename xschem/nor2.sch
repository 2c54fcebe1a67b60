v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series PMOS wider to keep the rise near the inverter's, minimum length for the least leakage} -400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=X}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=X}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=A}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=B}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=Y}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=VSS}
