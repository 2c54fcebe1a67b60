v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail as two 3/0.3 um NMOS in series onto FOOT, since L = 0.3 um gives about four times the current of minimum length at ss_cold. In standby the shared sense footer below FOOT is off, so the eight tails leak through its one minimum-length device} -400 -400 0 0 0.2 0.2 {}
T {input pair 2 x 0.5 um, longer than minimum for more current with the inputs near VDD at ss_cold. At 4 x 0.5 um its gates were 6.1 fF of a selected bitline's load, and the smaller pair decides 1 ns sooner at ss_cold} -400 -380 0 0 0.2 0.2 {}
T {cross-coupled NMOS 1/0.5 um, since at ss_cold L = 0.5 um carries the most current at the low gate drive of the early decision} -400 -360 0 0 0.2 0.2 {}
T {cross-coupled PMOS 0.3/0.13 um, so the winning side falls with little fight and the losing side is still restored to VDD} -400 -340 0 0 0.2 0.2 {}
T {SET_N and RESET_N are the latch nodes themselves. An inverter behind them waited for the node to reach ground before its PMOS conducted, which cost 4 ns at ss_cold} -400 -320 0 0 0.2 0.2 {}
T {reset PMOS hold all four internal nodes at VDD while SAE is low, so both outputs are high and the output latch holds} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.3u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL_LOW}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MTAILB l=0.3u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=TAIL_LOW}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=FOOT}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MINP l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=SBL}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MINN l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=SBLB}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNLS l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=SET_N}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=RESET_N}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=X}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNLR l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=RESET_N}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=SET_N}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPLS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=RESET_N}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=SET_N}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPLR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=SET_N}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=RESET_N}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=SET_N}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPRR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=RESET_N}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPRX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=X}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPRY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=SAE}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=Y}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=SBL}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=SBLB}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=SAE}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=SET_N}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=RESET_N}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=FOOT}
C {iopin.sym} -500 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=VSS}
