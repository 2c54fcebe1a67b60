v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every device with a path into VBOOST, directly or through an on device, keeps L = 0.13 um and takes speed from width} -400 -400 0 0 0.2 0.2 {}
T {PREDRIVER: sources on VBOOST, so an unselected driver's gate follows the boost and its VGS stays at zero} -400 -380 0 0 0.2 0.2 {}
T {the pull-down is a stack of two because in the selected row its gate sits at ground while VBOOST is below it} -400 -360 0 0 0.2 0.2 {}
T {the 0.9/0.2 um pull-up is off in the 15 unselected rows and leaks into VBOOST through their on pull-downs. At 1.35 um it was only 0.5 ns faster at ss_cold and drooped the boost faster at ff_hot. L = 0.2 um leaks a third as much in standby and drives more at ss_cold} -400 -340 0 0 0.2 0.2 {}
T {DRIVER: a 2.5 um NMOS on GATE under a 1.5 um NMOS on TOP. In an unselected row TOP is at ground, so the upper device holds the lower one at a small VDS} -400 -320 0 0 0.2 0.2 {}
T {the upper device takes L = 0.3 um for current at ss_cold, because its leakage reaches VBOOST only through the lower device, which is off whenever it is} -400 -300 0 0 0.2 0.2 {}
T {TOP is a gate on VDD and VSS with no path into VBOOST, so its pull-up takes L = 0.3 um for current at ss_cold} -400 -280 0 0 0.2 0.2 {}
T {TOP falls only once the row is back above the threshold of MNTW, because a row left floating while TOP falls is pulled about 90 mV below the boost} -400 -260 0 0 0.2 0.2 {}
T {the 0.3 um PMOS only restores the row after DONE, and it is off in the selected row with its drain on VBOOST. Its gate follows VBOOST in the unselected rows, and at 0.6 um it cost 1.6 mV of boost at ss_cold} -400 -240 0 0 0.2 0.2 {}
T {the lower device sets the fall, but each um of it puts gate and junction on VBOOST in all 17 drivers and cost about 4 mV of boost at ss_cold, so it stops at 2.5 um. The upper one fell sooner and boosted deeper at 1.5 um than at 3 um, since its gate loads TOP and its drain the row} -400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPP l=0.2u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL_N}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GATE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=GATE}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=SEL_N}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=PREDRIVER_STACK}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=PREDRIVER_STACK}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=SEL_N}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VBOOST}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPT l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=SEL_N}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=TOP}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNT l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=TOP}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=SEL_N}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=TOP_STACK}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNTW l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=TOP_STACK}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=GATE}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=WL}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNDA l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=WL}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=TOP}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=DRIVER_STACK}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNDB l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=DRIVER_STACK}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=GATE}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=VBOOST}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=SEL_N}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=WL}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=VBOOST}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=VSS}
