v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair 4 x 0.5 um for the offset, since 2 x 0.5 um gave a sigma of 12 mV, longer than minimum for more current with the inputs near VDD at ss_cold} -400 -400 0 0 0.2 0.2 {}
T {tail at minimum length, since it is the one device off in standby with VDD across it} -400 -380 0 0 0.2 0.2 {}
T {cross-coupled NMOS small at 0.5 um, so the losing output dips less and its PMOS restores it sooner, and at L = 0.3 um for current at ss_cold} -400 -360 0 0 0.2 0.2 {}
T {reset PMOS hold all four internal nodes at VDD while SAE is low} -400 -340 0 0 0.2 0.2 {}
T {each output NAND also takes the other output, so the first side to fall locks the other high and the common-mode dip of the losing side never reaches SET_N or RESET_N} -400 -320 0 0 0.2 0.2 {}
T {inverters have a weak NMOS and a strong PMOS, so they trip early on the falling side and drive the NAND inputs hard} -400 -300 0 0 0.2 0.2 {}
T {a foot gated by SAE sits under both output stacks, so two devices are off in series in standby and the stacks can take L = 0.3 um for speed at ss_cold} -400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MINP l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=SBL}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MINN l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=SBLB}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNLS l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=LATCH_SET}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=LATCH_RESET}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=X}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNLR l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=LATCH_RESET}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=LATCH_SET}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPLS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=LATCH_RESET}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=LATCH_SET}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPLR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=LATCH_SET}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=LATCH_RESET}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=LATCH_SET}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPRR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=LATCH_RESET}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPRX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=X}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPRY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNIS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=SET}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=LATCH_SET}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPIS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=LATCH_SET}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=SET}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNIR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=RESET}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=LATCH_RESET}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPIR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=LATCH_RESET}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=RESET}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNSA l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=SET_N}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=SET}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=SET_X}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNSB l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l65 lab=SET_X}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=RESET_N}
C {lab_pin.sym} 1620 30 0 1 {name=l67 lab=FOOT}
C {lab_pin.sym} 1620 0 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=SET}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=SET_N}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=RESET_N}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=SET_N}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MNRA l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l77 lab=RESET_N}
C {lab_pin.sym} 1880 0 0 0 {name=l78 lab=RESET}
C {lab_pin.sym} 1920 30 0 1 {name=l79 lab=RESET_X}
C {lab_pin.sym} 1920 0 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNRB l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l81 lab=RESET_X}
C {lab_pin.sym} -20 250 0 0 {name=l82 lab=SET_N}
C {lab_pin.sym} 20 280 0 1 {name=l83 lab=FOOT}
C {lab_pin.sym} 20 250 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=MPRA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 80 250 0 0 {name=l86 lab=RESET}
C {lab_pin.sym} 120 280 0 1 {name=l87 lab=RESET_N}
C {lab_pin.sym} 120 250 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPRB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 180 250 0 0 {name=l90 lab=SET_N}
C {lab_pin.sym} 220 280 0 1 {name=l91 lab=RESET_N}
C {lab_pin.sym} 220 250 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MFOOT l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l93 lab=FOOT}
C {lab_pin.sym} 280 250 0 0 {name=l94 lab=SAE}
C {lab_pin.sym} 320 280 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l96 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=SBL}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=SBLB}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=SAE}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=SET_N}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=RESET_N}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -180 0 0 {name=p6 lab=VSS}
