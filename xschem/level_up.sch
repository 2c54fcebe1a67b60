v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input NMOS 2/0.3 um: at ss_cold and sf_cold with a 0.55 V gate, L = 0.3 um gives the most current, and the width lets them overpower the pull-ups} -400 -400 0 0 0.2 0.2 {}
T {pull-ups 0.15/1 um: the long channel limits their current, so the pair still flips at sf_cold with VDDL at 1.32 V where the PMOS is strongest against the slowest NMOS} -400 -380 0 0 0.2 0.2 {}
T {output inverter on VDDL restores a full edge for the logic behind it} -400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=LEVEL_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNB l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=LEVEL}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=INB}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPA l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=LEVEL_N}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=LEVEL}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VDDL}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=LEVEL}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=LEVEL_N}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=VDDL}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=LEVEL_N}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=LEVEL_N}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=IN}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=INB}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=VSS}
