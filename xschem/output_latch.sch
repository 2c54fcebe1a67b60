v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GATHER: an 8-input NAND per side, so the one sense amplifier that fires raises SET_ANY or RESET_ANY through a single 0.8/0.3 um PMOS. The shifter flips only once the other output falls, so this path is as late as the direct set} -400 -400 0 0 0.2 0.2 {}
T {the 8-high NMOS stack only returns SET_ANY low after SAE falls, which has the whole precharge half cycle} -400 -380 0 0 0.2 0.2 {}
T {DIRECT SET: the firing SET_N also pulls DOUT_V up through its own 2/0.3 um PMOS, one stage after the sense amplifier, since this rise starts the DOUT shifter. Wider, the eight drains on DOUT_V slow the read of a 0 more than the read of a 1 gains} -400 -360 0 0 0.2 0.2 {}
T {CLEAR: SET_ANY pulls DOUT_VN low through a 1/0.3 um NMOS, so both outputs move within two stages. The narrow device loads SET_ANY and DOUT_V less, and it is off in standby} -400 -340 0 0 0.2 0.2 {}
T {KEEPERS: minimum cross-coupled inverters hold DOUT while every sense amplifier is idle, and lose every fight above} -400 -320 0 0 0.2 0.2 {}
T {every PMOS here is off in standby with VDD across it. The gather and direct set PMOS take L = 0.3 um, which at ff_hot leaks a fifth of L = 0.13 um per um and at ss_cold drives about as much as L = 0.2 um. The keepers keep L = 0.2 um, which leaks a third of L = 0.13 um} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPGS0 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SET_N0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SET_ANY}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPGS1 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=SET_N1}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=SET_ANY}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPGS2 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=SET_N2}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=SET_ANY}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPGS3 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=SET_N3}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=SET_ANY}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPGS4 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=SET_N4}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=SET_ANY}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPGS5 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=SET_N5}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=SET_ANY}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPGS6 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=SET_N6}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=SET_ANY}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPGS7 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=SET_N7}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=SET_ANY}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNGS0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=SET_ANY}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=SET_N0}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=SET_STACK0}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNGS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=SET_STACK0}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=SET_N1}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=SET_STACK1}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNGS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=SET_STACK1}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=SET_N2}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=SET_STACK2}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNGS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=SET_STACK2}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=SET_N3}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=SET_STACK3}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNGS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=SET_STACK3}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=SET_N4}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=SET_STACK4}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNGS5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=SET_STACK4}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=SET_N5}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=SET_STACK5}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNGS6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=SET_STACK5}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=SET_N6}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=SET_STACK6}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNGS7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=SET_STACK6}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=SET_N7}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPGR0 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=RESET_N0}
C {lab_pin.sym} 1620 30 0 1 {name=l67 lab=RESET_ANY}
C {lab_pin.sym} 1620 0 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPGR1 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=RESET_N1}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=RESET_ANY}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPGR2 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=RESET_N2}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=RESET_ANY}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MPGR3 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l78 lab=RESET_N3}
C {lab_pin.sym} 1920 30 0 1 {name=l79 lab=RESET_ANY}
C {lab_pin.sym} 1920 0 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPGR4 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l82 lab=RESET_N4}
C {lab_pin.sym} 20 280 0 1 {name=l83 lab=RESET_ANY}
C {lab_pin.sym} 20 250 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=MPGR5 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 80 250 0 0 {name=l86 lab=RESET_N5}
C {lab_pin.sym} 120 280 0 1 {name=l87 lab=RESET_ANY}
C {lab_pin.sym} 120 250 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPGR6 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 180 250 0 0 {name=l90 lab=RESET_N6}
C {lab_pin.sym} 220 280 0 1 {name=l91 lab=RESET_ANY}
C {lab_pin.sym} 220 250 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPGR7 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 280 250 0 0 {name=l94 lab=RESET_N7}
C {lab_pin.sym} 320 280 0 1 {name=l95 lab=RESET_ANY}
C {lab_pin.sym} 320 250 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNGR0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l97 lab=RESET_ANY}
C {lab_pin.sym} 380 250 0 0 {name=l98 lab=RESET_N0}
C {lab_pin.sym} 420 280 0 1 {name=l99 lab=RESET_STACK0}
C {lab_pin.sym} 420 250 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MNGR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l101 lab=RESET_STACK0}
C {lab_pin.sym} 480 250 0 0 {name=l102 lab=RESET_N1}
C {lab_pin.sym} 520 280 0 1 {name=l103 lab=RESET_STACK1}
C {lab_pin.sym} 520 250 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNGR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l105 lab=RESET_STACK1}
C {lab_pin.sym} 580 250 0 0 {name=l106 lab=RESET_N2}
C {lab_pin.sym} 620 280 0 1 {name=l107 lab=RESET_STACK2}
C {lab_pin.sym} 620 250 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MNGR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l109 lab=RESET_STACK2}
C {lab_pin.sym} 680 250 0 0 {name=l110 lab=RESET_N3}
C {lab_pin.sym} 720 280 0 1 {name=l111 lab=RESET_STACK3}
C {lab_pin.sym} 720 250 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNGR4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l113 lab=RESET_STACK3}
C {lab_pin.sym} 780 250 0 0 {name=l114 lab=RESET_N4}
C {lab_pin.sym} 820 280 0 1 {name=l115 lab=RESET_STACK4}
C {lab_pin.sym} 820 250 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNGR5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l117 lab=RESET_STACK4}
C {lab_pin.sym} 880 250 0 0 {name=l118 lab=RESET_N5}
C {lab_pin.sym} 920 280 0 1 {name=l119 lab=RESET_STACK5}
C {lab_pin.sym} 920 250 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MNGR6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l121 lab=RESET_STACK5}
C {lab_pin.sym} 980 250 0 0 {name=l122 lab=RESET_N6}
C {lab_pin.sym} 1020 280 0 1 {name=l123 lab=RESET_STACK6}
C {lab_pin.sym} 1020 250 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MNGR7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l125 lab=RESET_STACK6}
C {lab_pin.sym} 1080 250 0 0 {name=l126 lab=RESET_N7}
C {lab_pin.sym} 1120 280 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1120 250 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPDS0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l130 lab=SET_N0}
C {lab_pin.sym} 1220 280 0 1 {name=l131 lab=DOUT_V}
C {lab_pin.sym} 1220 250 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 250 0 0 {name=MPDS1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1280 250 0 0 {name=l134 lab=SET_N1}
C {lab_pin.sym} 1320 280 0 1 {name=l135 lab=DOUT_V}
C {lab_pin.sym} 1320 250 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MPDS2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1380 250 0 0 {name=l138 lab=SET_N2}
C {lab_pin.sym} 1420 280 0 1 {name=l139 lab=DOUT_V}
C {lab_pin.sym} 1420 250 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=MPDS3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1480 250 0 0 {name=l142 lab=SET_N3}
C {lab_pin.sym} 1520 280 0 1 {name=l143 lab=DOUT_V}
C {lab_pin.sym} 1520 250 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MPDS4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1580 250 0 0 {name=l146 lab=SET_N4}
C {lab_pin.sym} 1620 280 0 1 {name=l147 lab=DOUT_V}
C {lab_pin.sym} 1620 250 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 250 0 0 {name=MPDS5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1680 250 0 0 {name=l150 lab=SET_N5}
C {lab_pin.sym} 1720 280 0 1 {name=l151 lab=DOUT_V}
C {lab_pin.sym} 1720 250 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=MPDS6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1780 250 0 0 {name=l154 lab=SET_N6}
C {lab_pin.sym} 1820 280 0 1 {name=l155 lab=DOUT_V}
C {lab_pin.sym} 1820 250 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 250 0 0 {name=MPDS7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 220 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1880 250 0 0 {name=l158 lab=SET_N7}
C {lab_pin.sym} 1920 280 0 1 {name=l159 lab=DOUT_V}
C {lab_pin.sym} 1920 250 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPDR0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l162 lab=RESET_N0}
C {lab_pin.sym} 20 530 0 1 {name=l163 lab=DOUT_VN}
C {lab_pin.sym} 20 500 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPDR1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l166 lab=RESET_N1}
C {lab_pin.sym} 120 530 0 1 {name=l167 lab=DOUT_VN}
C {lab_pin.sym} 120 500 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPDR2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l170 lab=RESET_N2}
C {lab_pin.sym} 220 530 0 1 {name=l171 lab=DOUT_VN}
C {lab_pin.sym} 220 500 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPDR3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l174 lab=RESET_N3}
C {lab_pin.sym} 320 530 0 1 {name=l175 lab=DOUT_VN}
C {lab_pin.sym} 320 500 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPDR4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l178 lab=RESET_N4}
C {lab_pin.sym} 420 530 0 1 {name=l179 lab=DOUT_VN}
C {lab_pin.sym} 420 500 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MPDR5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 480 500 0 0 {name=l182 lab=RESET_N5}
C {lab_pin.sym} 520 530 0 1 {name=l183 lab=DOUT_VN}
C {lab_pin.sym} 520 500 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPDR6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l186 lab=RESET_N6}
C {lab_pin.sym} 620 530 0 1 {name=l187 lab=DOUT_VN}
C {lab_pin.sym} 620 500 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MPDR7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l190 lab=RESET_N7}
C {lab_pin.sym} 720 530 0 1 {name=l191 lab=DOUT_VN}
C {lab_pin.sym} 720 500 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNCS l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l193 lab=DOUT_VN}
C {lab_pin.sym} 780 500 0 0 {name=l194 lab=SET_ANY}
C {lab_pin.sym} 820 530 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNCR l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l197 lab=DOUT_V}
C {lab_pin.sym} 880 500 0 0 {name=l198 lab=RESET_ANY}
C {lab_pin.sym} 920 530 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MNKV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l201 lab=DOUT_V}
C {lab_pin.sym} 980 500 0 0 {name=l202 lab=DOUT_VN}
C {lab_pin.sym} 1020 530 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MPKV l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1080 500 0 0 {name=l206 lab=DOUT_VN}
C {lab_pin.sym} 1120 530 0 1 {name=l207 lab=DOUT_V}
C {lab_pin.sym} 1120 500 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l209 lab=DOUT_VN}
C {lab_pin.sym} 1180 500 0 0 {name=l210 lab=DOUT_V}
C {lab_pin.sym} 1220 530 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MPKN l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1280 500 0 0 {name=l214 lab=DOUT_V}
C {lab_pin.sym} 1320 530 0 1 {name=l215 lab=DOUT_VN}
C {lab_pin.sym} 1320 500 0 1 {name=l216 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=SET_N0}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=SET_N1}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=SET_N2}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=SET_N3}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=SET_N4}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=SET_N5}
C {iopin.sym} -500 -180 0 0 {name=p6 lab=SET_N6}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=SET_N7}
C {iopin.sym} -500 -140 0 0 {name=p8 lab=RESET_N0}
C {iopin.sym} -500 -120 0 0 {name=p9 lab=RESET_N1}
C {iopin.sym} -500 -100 0 0 {name=p10 lab=RESET_N2}
C {iopin.sym} -500 -80 0 0 {name=p11 lab=RESET_N3}
C {iopin.sym} -500 -60 0 0 {name=p12 lab=RESET_N4}
C {iopin.sym} -500 -40 0 0 {name=p13 lab=RESET_N5}
C {iopin.sym} -500 -20 0 0 {name=p14 lab=RESET_N6}
C {iopin.sym} -500 0 0 0 {name=p15 lab=RESET_N7}
C {iopin.sym} -500 20 0 0 {name=p16 lab=DOUT_V}
C {iopin.sym} -500 40 0 0 {name=p17 lab=DOUT_VN}
C {iopin.sym} -500 60 0 0 {name=p18 lab=VDD}
C {iopin.sym} -500 80 0 0 {name=p19 lab=VSS}
