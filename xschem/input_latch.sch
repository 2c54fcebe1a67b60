v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the pin drives a VDD gate directly, since a VDDL level holds the PMOS off and stays within the thin oxide's rating} -400 -400 0 0 0.2 0.2 {}
T {the first delay stage of stacked 0.5 um devices and the second at L = 0.3 um keep the required hold below zero, because their delay tracks the L = 0.3 um clock drivers over the corners} -400 -380 0 0 0.2 0.2 {}
T {the transmission gate, the storage inverter and the feedback inverter stay at minimum size, so eleven latches load EN and EN_N lightly and the loop closes on an unloaded node} -400 -360 0 0 0.2 0.2 {}
T {Q and QB are buffered outside the loop with 0.4/0.2 um NMOS and 1/0.2 um PMOS, because the decoders and column gates they drive would otherwise hold the loop open past the closing edge at ss_cold. One device of each buffer is off in standby, and L = 0.2 um leaks half of 0.3 um for the NMOS and a third of 0.13 um for the PMOS} -400 -340 0 0 0.2 0.2 {}
T {the buffer NMOS is 0.4 um wide, since at 0.8 um it leaked 3.05 nA at ff_hot in every latch while its fall outran the PMOS rise nearly three times at ss_cold. At 0.4 um it still drives 3.5 uA against the PMOS's 2.5 uA there, so the rise still sets the address's settling} -400 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNDELAY1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DELAY}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PIN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=DELAY_NS1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNDELAY2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=DELAY_NS1}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=PIN}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPDELAY1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=DELAY_PS1}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=PIN}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=DELAY}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPDELAY2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=PIN}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=DELAY_PS1}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNDATA l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=DATA}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=DELAY}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPDATA l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=DELAY}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=DATA}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNPASS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=STORE}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=DATA}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPPASS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=DATA}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=EN_N}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=STORE}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNSTORED l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=STORED}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=STORE}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPSTORED l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=STORE}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=STORED}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNHOLD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=HOLD_NS}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=STORED}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNHOLD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=STORE}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=EN_N}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=HOLD_NS}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPHOLD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=STORED}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=HOLD_PS}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPHOLD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=HOLD_PS}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=STORE}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNQB l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=QB}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=STORE}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPQB l=0.2u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=STORE}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=QB}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNQ l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l65 lab=Q}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=STORED}
C {lab_pin.sym} 1620 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPQ l=0.2u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=STORED}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=Q}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=PIN}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=EN}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=EN_N}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=Q}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=QB}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -180 0 0 {name=p6 lab=VSS}
