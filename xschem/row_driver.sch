v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every device here has a terminal on VBOOST, so all keep L = 0.13 um for the least leakage and take speed from width} -360 -220 0 0 0.2 0.2 {}
T {predriver source on VBOOST, so an unselected driver gate follows the boost and its VGS stays at zero} -360 -200 0 0 0.2 0.2 {}
T {driver NMOS sized for a row of about 25 fF to fall within 6 ns at ss_cold} -360 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=MPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -60 0 0 {name=l2 lab=SEL_N}
C {lab_pin.sym} -80 -30 0 1 {name=l3 lab=GATE}
C {lab_pin.sym} -80 -60 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=MNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 1 {name=l5 lab=GATE}
C {lab_pin.sym} -120 60 0 0 {name=l6 lab=SEL_N}
C {lab_pin.sym} -80 90 0 1 {name=l7 lab=VBOOST}
C {lab_pin.sym} -80 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 120 -30 0 1 {name=l11 lab=WL}
C {lab_pin.sym} 120 -60 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MND l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l13 lab=WL}
C {lab_pin.sym} 80 60 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 120 90 0 1 {name=l15 lab=VBOOST}
C {lab_pin.sym} 120 60 0 1 {name=l16 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=SEL_N}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=WL}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VBOOST}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
