v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DETECT: a 1 um NMOS at L = 0.3 um against a 0.6 um PMOS trips at 0.28 to 0.46 VDD over the corners, so the dummy row is still falling when DET rises} -400 -400 0 0 0.2 0.2 {}
T {DELAY: the inverter and the FIRE NOR behind the detector give the time that brings both rows near ground before FIRE} -400 -380 0 0 0.2 0.2 {}
T {FIRE: NOR of FIRE_N and the detector, with L = 0.3 um NMOS on the access path} -400 -360 0 0 0.2 0.2 {}
T {CLAMP: 4 um, so that the charge of the two falling rows has left VBOOST before FIRE at ff_hot} -400 -340 0 0 0.2 0.2 {}
T {its gate is a NAND of FIRE and (B0 or B1) whose pull-down sits on VBOOST, so code 00 keeps the clamp on and an open clamp is held at VGS = 0} -400 -320 0 0 0.2 0.2 {}
T {the clamp gate's PMOS are 0.3 um at L = 0.13 um because they are off during the boost and leak into VBOOST through the on pull-down} -400 -300 0 0 0.2 0.2 {}
T {SEGMENTS: plates fall two inverters after the clamp opens, so no charge escapes through the clamp} -400 -280 0 0 0.2 0.2 {}
T {4.59 x 4.59 um cap_cmim is about 32 fF, sized with the final row driver so that code 10 on the boost bench sits as far from -50 mV at ff_hot, 0.55 V as from -150 mV at ss_cold, 0.75 V (-72 and -128 mV)} -400 -260 0 0 0.2 0.2 {}
T {a unit 1 um2 larger deepens code 10 by about 3.1 mV at ff_hot, 0.55 V and 4.6 mV at ss_cold, 0.75 V, so resize after any change of the junction on VBOOST} -400 -240 0 0 0.2 0.2 {}
T {HOLD: 7.4 x 7.4 um cap_cmim to VSS, about 82 fF, slows the droop that leakage into VBOOST causes at ff_hot} -400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNDET l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DET}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DWL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPDET l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=DWL}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=DET}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=DET}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MND1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=D1}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=DET}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=FIRE_N}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=FP}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=FP}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=FIRE}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNF1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=FIRE}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=FIRE_N}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNF2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=FIRE}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPCG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=FIRE}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=CG}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPCB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=B0}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=CLAMP_CODE}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPCB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=CLAMP_CODE}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=B1}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=CG}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNCG l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=CG}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=FIRE}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=CLAMP_STACK}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNCB0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=CLAMP_STACK}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=B0}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=VBOOST}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNCB1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=CLAMP_STACK}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=B1}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=VBOOST}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MCLAMP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=VBOOST}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=CG}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=FIRE}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=E1}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNE1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l65 lab=E1}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=FIRE}
C {lab_pin.sym} 1620 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=E1}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=E2}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNE2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l73 lab=E2}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=E1}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MPS0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l78 lab=E2}
C {lab_pin.sym} 1920 30 0 1 {name=l79 lab=PLATE0}
C {lab_pin.sym} 1920 0 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPS0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l82 lab=B0}
C {lab_pin.sym} 20 280 0 1 {name=l83 lab=PLATE0}
C {lab_pin.sym} 20 250 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=MNS0A l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l85 lab=PLATE0}
C {lab_pin.sym} 80 250 0 0 {name=l86 lab=E2}
C {lab_pin.sym} 120 280 0 1 {name=l87 lab=S0}
C {lab_pin.sym} 120 250 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MNS0B l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l89 lab=S0}
C {lab_pin.sym} 180 250 0 0 {name=l90 lab=B0}
C {lab_pin.sym} 220 280 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPS1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 280 250 0 0 {name=l94 lab=E2}
C {lab_pin.sym} 320 280 0 1 {name=l95 lab=PLATE1}
C {lab_pin.sym} 320 250 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MPS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 380 250 0 0 {name=l98 lab=B1}
C {lab_pin.sym} 420 280 0 1 {name=l99 lab=PLATE1}
C {lab_pin.sym} 420 250 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MNS1A l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l101 lab=PLATE1}
C {lab_pin.sym} 480 250 0 0 {name=l102 lab=E2}
C {lab_pin.sym} 520 280 0 1 {name=l103 lab=S1}
C {lab_pin.sym} 520 250 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNS1B l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l105 lab=S1}
C {lab_pin.sym} 580 250 0 0 {name=l106 lab=B1}
C {lab_pin.sym} 620 280 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MPS2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 680 250 0 0 {name=l110 lab=E2}
C {lab_pin.sym} 720 280 0 1 {name=l111 lab=PLATE2}
C {lab_pin.sym} 720 250 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPS2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 780 250 0 0 {name=l114 lab=B1}
C {lab_pin.sym} 820 280 0 1 {name=l115 lab=PLATE2}
C {lab_pin.sym} 820 250 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNS2A l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l117 lab=PLATE2}
C {lab_pin.sym} 880 250 0 0 {name=l118 lab=E2}
C {lab_pin.sym} 920 280 0 1 {name=l119 lab=S2}
C {lab_pin.sym} 920 250 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MNS2B l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l121 lab=S2}
C {lab_pin.sym} 980 250 0 0 {name=l122 lab=B1}
C {lab_pin.sym} 1020 280 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 250 0 0 {name=C0 model=cap_cmim w=4.59e-6 l=4.59e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 220 0 1 {name=l125 lab=VBOOST}
C {lab_pin.sym} 1100 280 0 1 {name=l126 lab=PLATE0}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C1 model=cap_cmim w=4.59e-6 l=4.59e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l127 lab=VBOOST}
C {lab_pin.sym} 1200 280 0 1 {name=l128 lab=PLATE1}
C {sg13g2_pr/cap_cmim.sym} 1300 250 0 0 {name=C2 model=cap_cmim w=4.59e-6 l=4.59e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 220 0 1 {name=l129 lab=VBOOST}
C {lab_pin.sym} 1300 280 0 1 {name=l130 lab=PLATE2}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=CHOLD model=cap_cmim w=7.4e-6 l=7.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 220 0 1 {name=l131 lab=VBOOST}
C {lab_pin.sym} 1400 280 0 1 {name=l132 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=DWL}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=FIRE_N}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=B0}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=B1}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=VBOOST}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -180 0 0 {name=p6 lab=VSS}
