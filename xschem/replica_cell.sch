v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {devices and sizes follow xschem/bitcell.sch, the 0.15/2 um pull-ups included, so a replica cell reads exactly as an array cell} -400 -400 0 0 0.2 0.2 {}
T {MPU1 and MPD1 take their gates from VDD instead of QB, so Q holds 0 and the cell always discharges BL} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPU1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MPD1 l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=Q}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPU2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MPD2 l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=BL}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=BLB}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=WL}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=VSS}
