v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-down stacks are off in standby with a bitline at VDD on the drain, so they keep L = 0.13 um and take speed from width, WSEL next to the bitline as the later input} -400 -400 0 0 0.2 0.2 {}
T {the data devices end on FOOT, the shared write footer that WE turns on, because in standby one of D and DB is high and its stack would otherwise hold a single off device, 1.9 nA a column at ff_hot} -400 -340 0 0 0.2 0.2 {}
T {hold-up PMOS keep the high bitline at VDD, because it drives most of a PMOS-access write through the access device} -400 -380 0 0 0.2 0.2 {}
T {select NAND gates at minimum size, they only drive the hold-up gates} -400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBLT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WSEL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL_LOW}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNBLB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=BL_LOW}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=DB}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=FOOT}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNBLBT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=WSEL}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=BLB_LOW}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNBLBB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=BLB_LOW}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=FOOT}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPBL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=HOLD_BL_N}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=BL}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=HOLD_BLB_N}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=BLB}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPH1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=WSEL}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=HOLD_BL_N}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPH1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=D}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=HOLD_BL_N}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNH1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=HOLD_BL_N}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=WSEL}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=HOLD_BL_X}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNH1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=HOLD_BL_X}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=D}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPH0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=WSEL}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=HOLD_BLB_N}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPH0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=DB}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=HOLD_BLB_N}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNH0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=HOLD_BLB_N}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=WSEL}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=HOLD_BLB_X}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNH0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=HOLD_BLB_X}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=DB}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=BL}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=BLB}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=WSEL}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=D}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=DB}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=FOOT}
C {iopin.sym} -500 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=VSS}
