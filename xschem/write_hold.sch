v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DELAY: on VDD, five stages from DONE_VN to DELAYED, the first a small inverter to keep the detector latch's load light, then slow edges through 0.15/2 um devices} -400 -400 0 0 0.2 0.2 {}
T {the slow devices are mostly NMOS, because the write is hardest at fs_hot where NMOS is slow, and a long lv NMOS still conducts there with its low threshold} -400 -380 0 0 0.2 0.2 {}
T {each stage clears through a short device, so DELAYED is low again long before the next access after precharge clears DONE} -400 -360 0 0 0.2 0.2 {}
T {SHIFT: the DONE level shifter's sizes, 2/0.3 um inputs against 0.15/1 um pull-ups, so WAIT flips at sf_cold with VDDL at 1.32 V too} -400 -340 0 0 0.2 0.2 {}
T {GATE: on VDDL, where a gate costs tens of ps against the ns of a VDD stage, so the read's DONE passes one NAND and one inverter and is not slowed} -400 -320 0 0 0.2 0.2 {}
T {BLOCK_N is low only while WE is high and WAIT has not fallen, so a write's DONE waits for the delay and a read's DONE never does} -400 -300 0 0 0.2 0.2 {}
T {SHIFT: MNLB, the input that is off in standby with VDDL on its drain, ends on a 1/0.13 um footer that WE turns on, so the shifter leaks through two off devices. A read leaves the shifter as it is, and MNLA, which has no footer, sets LEVEL_N low again at every precharge, so each write starts from the waiting state} -400 -280 0 0 0.2 0.2 {}
T {DELAY: the first and last PMOS are off in standby with VDD across them, so they take L = 0.2 um, which leaks a third of 0.13 um at ff_hot and drives a fifth more at ss_cold} -400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=STAGE1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DONE_VN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPS1 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=DONE_VN}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=STAGE1}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNS2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=STAGE2}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=STAGE1}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=STAGE1}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=STAGE2}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNS3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=STAGE3}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=STAGE2}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPS3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=STAGE2}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=STAGE3}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNS4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=DELAYED_N}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=STAGE3}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=STAGE3}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=DELAYED_N}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNS5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=DELAYED}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=DELAYED_N}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPS5 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=DELAYED_N}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=DELAYED}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNLA l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=LEVEL_N}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=DELAYED_N}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNLB l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=LEVEL}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=DELAYED}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=LEVEL_FOOT}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPLA l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=VDDL}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=LEVEL_N}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=LEVEL}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPLB l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=VDDL}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=LEVEL}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=LEVEL_N}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=WAIT}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=LEVEL_N}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=VDDL}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=LEVEL_N}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=WAIT}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNBA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l65 lab=BLOCK_N}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=WE}
C {lab_pin.sym} 1620 30 0 1 {name=l67 lab=BLOCK_STACK}
C {lab_pin.sym} 1620 0 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MNBB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=BLOCK_STACK}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=WAIT}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPBA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l73 lab=VDDL}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=WE}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=BLOCK_N}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MPBB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l77 lab=VDDL}
C {lab_pin.sym} 1880 0 0 0 {name=l78 lab=WAIT}
C {lab_pin.sym} 1920 30 0 1 {name=l79 lab=BLOCK_N}
C {lab_pin.sym} 1920 0 0 1 {name=l80 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNXA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l81 lab=DONE_GATE_N}
C {lab_pin.sym} -20 250 0 0 {name=l82 lab=DONE_SHIFTED}
C {lab_pin.sym} 20 280 0 1 {name=l83 lab=GATE_STACK}
C {lab_pin.sym} 20 250 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=MNXB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l85 lab=GATE_STACK}
C {lab_pin.sym} 80 250 0 0 {name=l86 lab=BLOCK_N}
C {lab_pin.sym} 120 280 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 120 250 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MPXA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l89 lab=VDDL}
C {lab_pin.sym} 180 250 0 0 {name=l90 lab=DONE_SHIFTED}
C {lab_pin.sym} 220 280 0 1 {name=l91 lab=DONE_GATE_N}
C {lab_pin.sym} 220 250 0 1 {name=l92 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPXB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l93 lab=VDDL}
C {lab_pin.sym} 280 250 0 0 {name=l94 lab=BLOCK_N}
C {lab_pin.sym} 320 280 0 1 {name=l95 lab=DONE_GATE_N}
C {lab_pin.sym} 320 250 0 1 {name=l96 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l97 lab=DONE}
C {lab_pin.sym} 380 250 0 0 {name=l98 lab=DONE_GATE_N}
C {lab_pin.sym} 420 280 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=MPO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l101 lab=VDDL}
C {lab_pin.sym} 480 250 0 0 {name=l102 lab=DONE_GATE_N}
C {lab_pin.sym} 520 280 0 1 {name=l103 lab=DONE}
C {lab_pin.sym} 520 250 0 1 {name=l104 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNLF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l105 lab=LEVEL_FOOT}
C {lab_pin.sym} 1080 200 0 0 {name=l106 lab=WE}
C {lab_pin.sym} 1120 230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=l108 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=DONE_VN}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=WE}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=DONE_SHIFTED}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=DONE}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -500 -180 0 0 {name=p6 lab=VSS}
